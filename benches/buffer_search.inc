* ---------------------------------------------------------------------------
* buffer_search.inc    trim code for 170 mV on vref_buf
* ---------------------------------------------------------------------------

* Included right after trim_search.inc, whose points record vref_buf as
* well. vref_buf lies within about a millivolt of vref, so its code is
* usually among those points. A point is added only while the nearest code
* visited has no visited neighbour on the other side of 170 mV. The pins
* are left at the last point.

.control
setplot const
let buffer_first   = search_count
let buffer_added   = 0
let buffer_done    = 0
let buffer_best    = 0
let buffer_found   = 99
let buffer_error   = 0
let buffer_closed  = 0
let buffer_pending = 0
let buffer_visited = 0
let buffer_index   = 0

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------

if search_wanted ne 0
  while buffer_done eq 0 and search_count lt search_limit

    * nearest point visited
    let buffer_best[0]  = 0
    let buffer_index[0] = 1
    while buffer_index lt search_count
      if abs(search_vbuf[buffer_index] - search_target) lt abs(search_vbuf[buffer_best] - search_target)
        let buffer_best[0] = buffer_index
      end
      let buffer_index[0] = buffer_index + 1
    end
    let buffer_found[0] = search_codes[buffer_best]
    let buffer_error[0] = search_vbuf[buffer_best] - search_target

    * closed by a visited neighbour on the other side of 170 mV
    let buffer_closed[0] = buffer_error eq 0
    let buffer_index[0]  = 0
    while buffer_index lt search_count
      if abs(search_codes[buffer_index] - buffer_found) eq 1
        if (search_vbuf[buffer_index] - search_target) * buffer_error le 0
          let buffer_closed[0] = 1
        end
      end
      let buffer_index[0] = buffer_index + 1
    end
    if buffer_closed ne 0
      let buffer_done[0] = 1
      break
    end

    * next code, never past the ends nor back to a visited code
    let buffer_pending[0] = buffer_found + 1 - 2 * (buffer_error gt 0)
    let buffer_visited[0] = buffer_pending lt search_lowest or buffer_pending gt search_highest
    let buffer_index[0]   = 0
    while buffer_index lt search_count
      if search_codes[buffer_index] eq buffer_pending
        let buffer_visited[0] = 1
      end
      let buffer_index[0] = buffer_index + 1
    end
    if buffer_visited ne 0
      let buffer_done[0] = 1
      break
    end

    * point at the next code
    let search_word[0] = buffer_pending + 32 * (buffer_pending lt 0)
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
    op
    let search_codes[search_count] = buffer_pending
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
    let search_count[0] = search_count + 1
    let buffer_added[0] = buffer_added + 1
  end

  * -------------------------------------------------------------------------
  * Code found
  * -------------------------------------------------------------------------

  * An unfinished search leaves code 99, which no point has.
  if buffer_done eq 0
    let buffer_found[0] = 99
  end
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
  let found    = code eq buffer_found
  set wr_singlescale
  set wr_vecnames
  wrdata buffer_search.txt code idd vdd pgate vref vref_buf celsius vsrc trim4 trim3 trim2 trim1 trim0 found
  echo "buffer search: code $&buffer_found after $&buffer_added added points"
end
.endc
