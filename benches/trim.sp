* ilmref Vref at every trim code
* ---------------------------------------------------------------------------
* trim.sp    Vref at all 32 trim codes of ilmref
* ---------------------------------------------------------------------------

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

* ---------------------------------------------------------------------------
* Codes -16 to +15
* ---------------------------------------------------------------------------

* Every code is an operating point of the one session, with its pins set by
* alter. A reltol of 1e-5 keeps each point within 0.01 uV, so the steps of
* about 0.8 mV are exact.
.control
setplot const
let trim_codes = vector(32) - 16
let trim_idd   = vector(32) * 0
let trim_vdd   = vector(32) * 0
let trim_pgate = vector(32) * 0
let trim_vref  = vector(32) * 0
let trim_vsrc  = vector(32) * 0
let trim_pin4  = vector(32) * 0
let trim_pin3  = vector(32) * 0
let trim_pin2  = vector(32) * 0
let trim_pin1  = vector(32) * 0
let trim_pin0  = vector(32) * 0
let trim_index = 0
let trim_word  = 0
let trim_bit4  = 0
let trim_bit3  = 0
let trim_bit2  = 0
let trim_bit1  = 0
let trim_bit0  = 0

* KLU again after the power-up, since the session runs no .noise
option klu reltol = 1e-5
while trim_index lt 32
  let trim_word[0] = trim_codes[trim_index] + 32 * (trim_codes[trim_index] lt 0)
  let trim_bit4[0] = floor(trim_word / 16) - 2 * floor(trim_word / 32)
  let trim_bit3[0] = floor(trim_word / 8) - 2 * floor(trim_word / 16)
  let trim_bit2[0] = floor(trim_word / 4) - 2 * floor(trim_word / 8)
  let trim_bit1[0] = floor(trim_word / 2) - 2 * floor(trim_word / 4)
  let trim_bit0[0] = trim_word - 2 * floor(trim_word / 2)
  alter etrim4 gain = $&trim_bit4
  alter etrim3 gain = $&trim_bit3
  alter etrim2 gain = $&trim_bit2
  alter etrim1 gain = $&trim_bit1
  alter etrim0 gain = $&trim_bit0
  op
  let trim_idd[trim_index]   = -i(vsup)
  let trim_vdd[trim_index]   = v(vdd)
  let trim_pgate[trim_index] = v(xdut.pgate)
  let trim_vref[trim_index]  = v(vref)
  let trim_vsrc[trim_index]  = v(src)
  let trim_pin4[trim_index]  = v(trim4)
  let trim_pin3[trim_index]  = v(trim3)
  let trim_pin2[trim_index]  = v(trim2)
  let trim_pin1[trim_index]  = v(trim1)
  let trim_pin0[trim_index]  = v(trim0)
  let trim_index[0] = trim_index + 1
end

* ---------------------------------------------------------------------------
* Data
* ---------------------------------------------------------------------------

setplot new
let code  = trim_codes
let idd   = trim_idd
let vdd   = trim_vdd
let pgate = trim_pgate
let vref  = trim_vref
let vsrc  = trim_vsrc
let trim4 = trim_pin4
let trim3 = trim_pin3
let trim2 = trim_pin2
let trim1 = trim_pin1
let trim0 = trim_pin0
set wr_singlescale
set wr_vecnames
wrdata trim.txt code idd vdd pgate vref vsrc trim4 trim3 trim2 trim1 trim0
.endc
.end
