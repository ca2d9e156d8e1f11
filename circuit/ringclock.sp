.subckt ringclock vdd vss en low iref ck0 ck90 ck180 ck270
xline a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vss ringclock_line
xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref en low vdd vss ringclock_core

* tap buffers, section 4 lags section 0 by a quarter period
xbuf0 a0 b0 ck0 ck180 en vdd vss ringclock_buf
xbuf4 a4 b4 ck90 ck270 en vdd vss ringclock_buf
.ends
