* romtherm_trim with its code pins, reference and supply wiring

.include ../circuit/romtherm_trim.spice

.include codes.spice

* supply and reference feeds
rsupply vdd_src vdd 2
rreference vref_src vref 100
cvout vout 0 50f

* power-down pin from the radio's logic through its output resistance. The source is a pulse that
* stays low, so a testbench gives it a waveform with alter and every other testbench runs the
* macro with PD low.
vpowerdown pd_src 0 dc 0 pulse(0 0 0 1n 1n 1 2)
rpowerdown pd_src pd 1k

xdut vdd 0 vref ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8 gain0 gain1 gain2 gain3 gain4 vout pd romtherm_trim
