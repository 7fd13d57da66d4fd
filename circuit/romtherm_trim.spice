* romtherm_trim: trimmed temperature sensor macro

.subckt romtherm_trim VDD VSS VREF OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFS7 OFS8 GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 VOUT PD

* power-down buffers: PDI follows PD, PDB is its complement
xpdbuf VDD VSS PD PDI PDB rt_pdbuf

* sensing core and its start-up
xcore VDD VSS VSENSE PBIAS PCAS SU NB PDI PDB rt_core
xstartup VDD VSS SU NB PDI rt_startup

* offset trim
xoffset VDD VSS VREF OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFS7 OFS8 VOFS PDB rt_offset_trim

* difference amplifier and its gain network
xgain VDD VSS VSENSE VOUT GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 VFB rt_gain_trim
xota VDD VSS VOFS VFB VOUT PBIAS PCAS PDI PDB rt_ota

.ends romtherm_trim
