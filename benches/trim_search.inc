* ---------------------------------------------------------------------------
* trim_search.inc    trim code for 170 mV at 27 C and 1.2 V
* ---------------------------------------------------------------------------

* The search runs in the session that includes it, after the power-up. The
* pins change with alter, so no point needs a reset. The code found is left
* on the pins and in trim_code, which the next reset applies. Away from 27 C
* and 1.2 V the search stops after its point at code 0 and writes no file.
* Every point runs at a reltol of 1e-5, code 0 as well, because points of
* the temperature bench stopped up to 0.1 mV short at the default reltol,
* an eighth of a step. The points run under KLU, so a deck that includes
* the search must run no .noise after it.

.control

* A deck that has just run its own point at code 0, at the same reltol, sets
* trim_search_first, and the search takes that point over instead of
* running it again.
if $?trim_search_first
  set search_plot = $curplot
end

* ---------------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------------

* State lives in the constant plot, because every op makes a new plot.
setplot const
let search_target   = 0.170
let search_step     = 0.786e-3
let search_celsius  = 27
let search_supply   = 1.2
let search_lowest   = -16
let search_highest  = 15
let search_limit    = 32

* points visited
* vref_buf stays at -1 where a point's op failed, so the measurement
* refuses it.
let search_codes   = vector(32) * 0
let search_idd     = vector(32) * 0
let search_vdd     = vector(32) * 0
let search_pgate   = vector(32) * 0
let search_vref    = vector(32) * 0
let search_vbuf    = vector(32) * 0 - 1
let search_temp    = vector(32) * 0
let search_vsrc    = vector(32) * 0
let search_trim4   = vector(32) * 0
let search_trim3   = vector(32) * 0
let search_trim2   = vector(32) * 0
let search_trim1   = vector(32) * 0
let search_trim0   = vector(32) * 0

* search state, changed through [0] so that it stays in this plot
let search_count     = 0
let search_passes    = 0
let search_pending   = 0
let search_current   = 0
let search_error     = 0
let search_previous  = 0
let search_before    = 0
let search_stepped   = 0
let search_estimated = 0
let search_wanted    = 0
let search_done      = 0
let search_found     = 99
let search_last      = 0
let search_word      = 0
let search_bit4      = 0
let search_bit3      = 0
let search_bit2      = 0
let search_bit1      = 0
let search_bit0      = 0

option klu reltol = 1e-5

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------

* The first pass takes code 0, the second the code estimated from the
* nominal step, and each later pass one step towards 170 mV, until the
* error changes sign or the code reaches its end.
while search_done eq 0 and search_passes lt search_limit
  let search_passes[0] = search_passes + 1

  * point at the pending code
  if search_pending eq 0 and search_count gt 0
    let search_current[0] = 0
    let search_error[0]   = search_vref[0] - search_target
  else
    let search_word[0] = search_pending + 32 * (search_pending lt 0)
    let search_bit4[0] = floor(search_word / 16) - 2 * floor(search_word / 32)
    let search_bit3[0] = floor(search_word / 8) - 2 * floor(search_word / 16)
    let search_bit2[0] = floor(search_word / 4) - 2 * floor(search_word / 8)
    let search_bit1[0] = floor(search_word / 2) - 2 * floor(search_word / 4)
    let search_bit0[0] = search_word - 2 * floor(search_word / 2)
    alter etrim4 gain = $&search_bit4
    alter etrim3 gain = $&search_bit3
    alter etrim2 gain = $&search_bit2
    alter etrim1 gain = $&search_bit1
    alter etrim0 gain = $&search_bit0
    if search_count eq 0 and $?trim_search_first eq 1
      setplot $search_plot
    else
      op
    end
    let search_codes[search_count] = search_pending
    let search_idd[search_count]   = -i(vsup)
    let search_vdd[search_count]   = v(vdd)
    let search_pgate[search_count] = v(xdut.pgate)
    let search_vref[search_count]  = v(vref)
    let search_vbuf[search_count]  = v(vref_buf)
    let search_temp[search_count]  = v(celsius)
    let search_vsrc[search_count]  = v(src)
    let search_trim4[search_count] = v(trim4)
    let search_trim3[search_count] = v(trim3)
    let search_trim2[search_count] = v(trim2)
    let search_trim1[search_count] = v(trim1)
    let search_trim0[search_count] = v(trim0)
    let search_current[0] = search_pending
    let search_error[0]   = v(vref) - search_target
    let search_count[0]   = search_count + 1
  end

  if search_estimated eq 0
    * code 0, where the conditions are read
    let search_estimated[0] = 1
    let search_wanted[0] = abs(v(celsius) - search_celsius) lt 1e-3 and abs(v(src) - search_supply) lt 1e-6
    if search_wanted eq 0
      let search_done[0] = 1
      break
    end
    let search_pending[0] = floor(-search_error / search_step + 0.5)
    if search_pending lt search_lowest
      let search_pending[0] = search_lowest
    end
    if search_pending gt search_highest
      let search_pending[0] = search_highest
    end
    if search_pending ne 0
      continue
    end
  end

  * stop at a change of sign, keeping the nearer of the last two codes
  if search_stepped eq 1 and search_error * search_before le 0
    let search_found[0] = search_current
    if abs(search_before) lt abs(search_error)
      let search_found[0] = search_previous
    end
    let search_done[0] = 1
    break
  end
  if search_error eq 0
    let search_found[0] = search_current
    let search_done[0] = 1
    break
  end

  * one step towards the target, never past the ends of the code
  let search_previous[0] = search_current
  let search_before[0]   = search_error
  let search_stepped[0]  = 1
  let search_pending[0]  = search_current + 1 - 2 * (search_error gt 0)
  if search_pending lt search_lowest or search_pending gt search_highest
    let search_found[0] = search_current
    let search_done[0] = 1
    break
  end
end

* ---------------------------------------------------------------------------
* Code found
* ---------------------------------------------------------------------------

* An unfinished search leaves code 99, which no point has, so the
* measurement refuses the file.
if search_wanted ne 0
  let search_word[0] = search_found + 32 * (search_found lt 0)
  let search_bit4[0] = floor(search_word / 16) - 2 * floor(search_word / 32)
  let search_bit3[0] = floor(search_word / 8) - 2 * floor(search_word / 16)
  let search_bit2[0] = floor(search_word / 4) - 2 * floor(search_word / 8)
  let search_bit1[0] = floor(search_word / 2) - 2 * floor(search_word / 4)
  let search_bit0[0] = search_word - 2 * floor(search_word / 2)
  alter etrim4 gain = $&search_bit4
  alter etrim3 gain = $&search_bit3
  alter etrim2 gain = $&search_bit2
  alter etrim1 gain = $&search_bit1
  alter etrim0 gain = $&search_bit0
  alterparam trim_code = $&search_found

  * The first vector of a new plot becomes its scale, so the rows come first.
  let search_last[0] = search_count - 1
  setplot new
  let code     = search_codes[0,search_last]
  let idd      = search_idd[0,search_last]
  let vdd      = search_vdd[0,search_last]
  let pgate    = search_pgate[0,search_last]
  let vref     = search_vref[0,search_last]
  let vref_buf = search_vbuf[0,search_last]
  let celsius  = search_temp[0,search_last]
  let vsrc     = search_vsrc[0,search_last]
  let trim4    = search_trim4[0,search_last]
  let trim3    = search_trim3[0,search_last]
  let trim2    = search_trim2[0,search_last]
  let trim1    = search_trim1[0,search_last]
  let trim0    = search_trim0[0,search_last]
  let found    = code eq search_found
  set wr_singlescale
  set wr_vecnames
  wrdata trim_search.txt code idd vdd pgate vref vref_buf celsius vsrc trim4 trim3 trim2 trim1 trim0 found
  echo "trim search: code $&search_found after $&search_count points"
else
  echo "trim search: none away from 27 C and 1.2 V"
end
.endc
