* code pins from the tester, through its driver impedance
* Each bit has a 0/1 select source, so a bench can move a code with alter and no reset.
.param ofs_code=256 gain_code=16
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
vofs_sel0 ofs_sel0 0 {bit(ofs_code, 0)}
vofs_sel1 ofs_sel1 0 {bit(ofs_code, 1)}
vofs_sel2 ofs_sel2 0 {bit(ofs_code, 2)}
vofs_sel3 ofs_sel3 0 {bit(ofs_code, 3)}
vofs_sel4 ofs_sel4 0 {bit(ofs_code, 4)}
vofs_sel5 ofs_sel5 0 {bit(ofs_code, 5)}
vofs_sel6 ofs_sel6 0 {bit(ofs_code, 6)}
vofs_sel7 ofs_sel7 0 {bit(ofs_code, 7)}
vofs_sel8 ofs_sel8 0 {bit(ofs_code, 8)}
bofs0 ofs0_drv 0 v = v(ofs_sel0) * v(vdd_src)
bofs1 ofs1_drv 0 v = v(ofs_sel1) * v(vdd_src)
bofs2 ofs2_drv 0 v = v(ofs_sel2) * v(vdd_src)
bofs3 ofs3_drv 0 v = v(ofs_sel3) * v(vdd_src)
bofs4 ofs4_drv 0 v = v(ofs_sel4) * v(vdd_src)
bofs5 ofs5_drv 0 v = v(ofs_sel5) * v(vdd_src)
bofs6 ofs6_drv 0 v = v(ofs_sel6) * v(vdd_src)
bofs7 ofs7_drv 0 v = v(ofs_sel7) * v(vdd_src)
bofs8 ofs8_drv 0 v = v(ofs_sel8) * v(vdd_src)
rofs0 ofs0_drv ofs0 1k
rofs1 ofs1_drv ofs1 1k
rofs2 ofs2_drv ofs2 1k
rofs3 ofs3_drv ofs3 1k
rofs4 ofs4_drv ofs4 1k
rofs5 ofs5_drv ofs5 1k
rofs6 ofs6_drv ofs6 1k
rofs7 ofs7_drv ofs7 1k
rofs8 ofs8_drv ofs8 1k
vgain_sel0 gain_sel0 0 {bit(gain_code, 0)}
vgain_sel1 gain_sel1 0 {bit(gain_code, 1)}
vgain_sel2 gain_sel2 0 {bit(gain_code, 2)}
vgain_sel3 gain_sel3 0 {bit(gain_code, 3)}
vgain_sel4 gain_sel4 0 {bit(gain_code, 4)}
bgain0 gain0_drv 0 v = v(gain_sel0) * v(vdd_src)
bgain1 gain1_drv 0 v = v(gain_sel1) * v(vdd_src)
bgain2 gain2_drv 0 v = v(gain_sel2) * v(vdd_src)
bgain3 gain3_drv 0 v = v(gain_sel3) * v(vdd_src)
bgain4 gain4_drv 0 v = v(gain_sel4) * v(vdd_src)
rgain0 gain0_drv gain0 1k
rgain1 gain1_drv gain1 1k
rgain2 gain2_drv gain2 1k
rgain3 gain3_drv gain3 1k
rgain4 gain4_drv gain4 1k
