* romtherm_trim with its code pins, reference and supply wiring

.include ../circuit/romtherm_trim.spice

.include codes.spice

* supply and reference feeds
rsupply vdd_src vdd 2
rreference vref_src vref 100
cvout vout 0 50f

xdut vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 gain0 gain1 gain2 gain3 gain4 vout romtherm_trim
