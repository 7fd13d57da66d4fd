rt_core supply headroom
* VDD falls from 1.98 V to 1.0 V; the headroom is the margin below 1.62 V of the highest
* supply at which VSENSE follows VDD by more than 10 mV/V, or at which the loop is off

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2

* power-down inputs as the macro's PD buffers give them when running, through their output
* resistance: PDI low, PDB at VDD
vpowerdown pd_src 0 0
rpowerdown pd_src pdi 2k
rpowerup vdd pdb 2k
x1 vdd 0 vsense pbias pcas su nb pdi pdb rt_core

* gain chain, buffer input and the OTA's gates
rchain vsense vchain 4meg
vchain vchain 0 0.71
cvsense vsense 0 0.5p
cpbias pbias vdd 3p
cpcas pcas vdd 1p
* start-up drain
csu su 0 5f

* no start-up in this deck, so the loop is set running
.nodeset v(vsense)=1.3 v(su)=1.3 v(pbias)={vdd - 0.9} v(pcas)={vdd - 1.2}

.option reltol=1e-6
.control
op
let vsense_v = v(vsense)
print vsense_v

dc vsupply 1.98 1.0 -0.005
let supply = v(vdd_src)
let sense = v(vsense)
let slope = deriv(sense)
let count = length(slope)
let index = 0
let limit = 0
while index < count
  if limit = 0
    if slope[index] > 0.01
      let limit = supply[index]
    end
    if sense[index] < 0.5
      let limit = supply[index]
    end
  end
  let index = index + 1
end
if limit = 0
  let limit = supply[count - 1]
end
let headroom_mv = 1000 * (1.62 - limit)
print headroom_mv
.endc
.end
