romtherm_trim offset trim output impedance at VOFS
.include codes.spice
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
vreference vref_src 0 {vref}
rreference vref_src vref 100
* PDB at VDD, as the macro's PD buffer gives it when running, through its output resistance
rpowerup vdd pdb 1k
xoffset vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 vofs pdb rt_offset_trim
iprobe 0 vofs dc 0 ac 1
.option reltol=1e-6
.save v(vofs)

.control
foreach code 60 256 460
  alterparam ofs_code = $code
  reset
  ac dec 10 1k 100meg
  let zmag = mag(v(vofs))
  let zlow = zmag[0]
  let zratio = zmag / zlow
  meas ac pole_hz when zratio = 0.70711
  let cofs_f = 1 / (2 * pi * zlow * pole_hz)
  echo "code = $code"
  print zlow pole_hz cofs_f
  destroy all
end
.endc
.end
