* ---------------------------------------------------------------------------
* trim_pins.inc    trim pin drivers of ilmref benches
* ---------------------------------------------------------------------------

.param trim_code=0
.param trim_word = {trim_code < 0 ? trim_code + 32 : trim_code}
.param trim_bit4 = {floor(trim_word / 16) - 2 * floor(trim_word / 32)}
.param trim_bit3 = {floor(trim_word / 8)  - 2 * floor(trim_word / 16)}
.param trim_bit2 = {floor(trim_word / 4)  - 2 * floor(trim_word / 8)}
.param trim_bit1 = {floor(trim_word / 2)  - 2 * floor(trim_word / 4)}
.param trim_bit0 = {trim_word             - 2 * floor(trim_word / 2)}

etrim4 ntrim4 0 src 0 {trim_bit4}
etrim3 ntrim3 0 src 0 {trim_bit3}
etrim2 ntrim2 0 src 0 {trim_bit2}
etrim1 ntrim1 0 src 0 {trim_bit1}
etrim0 ntrim0 0 src 0 {trim_bit0}
rtrim4 ntrim4 trim4 1k
rtrim3 ntrim3 trim3 1k
rtrim2 ntrim2 trim2 1k
rtrim1 ntrim1 trim1 1k
rtrim0 ntrim0 trim0 1k
