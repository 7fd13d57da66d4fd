offset trim tap voltage at every code
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 1k

* code pins from a swept code, through 1k
vcode code 0 0
bb0 b0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 b5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb6 b6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bb7 b7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bb8 b8 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
rb0 b0 ofs0 1k
rb1 b1 ofs1 1k
rb2 b2 ofs2 1k
rb3 b3 ofs3 1k
rb4 b4 ofs4 1k
rb5 b5 ofs5 1k
rb6 b6 ofs6 1k
rb7 b7 ofs7 1k
rb8 b8 ofs8 1k

xdut vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 vofs rt_offset_trim
* ota input gate
cload vofs 0 50f

* a dc sweep keeps the previous point as its guess and needs no new setup, so it
* runs many times faster than an alter and op loop over the codes
.option reltol=1e-7 vntol=1e-9 klu

.control
save vofs vref#branch
dc vcode 0 511 1
let vofs_code = v(vofs)
let iref_code = -i(vref)

let code = 0
while code < 512
  let vofs_$&code = vofs_code[code]
  print vofs_$&code
  let code = code + 1
end

let step = vofs_code[1,511] - vofs_code[0,510]
let step_min_mv = 1e3 * vecmin(step)
let step_max_mv = 1e3 * vecmax(step)
let vofs_min = vofs_code[0]
let vofs_reset = vofs_code[256]
let vofs_max = vofs_code[511]
let range_mv = 1e3 * (vofs_max - vofs_min)
let iref = vecmax(iref_code)
print step_min_mv step_max_mv vofs_min vofs_reset vofs_max range_mv iref
.endc
.end
