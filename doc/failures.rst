Design failures
===============

Each failure met while the design was built, with its cause and the fix that the design now carries.

Test benches
------------

Slow DC readings of the whole macro
   The first DC readings of the whole macro took about 40 s of set-up and 30 s a point, with dynamic gmin stepping at every temperature. The 2,044 MOSFETs of the offset tree dominate the set-up, because every instance of a kit MOSFET expands its own binned models, and the sparse solver dominated the analysis. The benches now run every DC step of a bench in one ngspice process (codes moved by alterparam and reset) and use the KLU solver, which cut the analysis time by about three.

Shunt resistors moved the output
   A global ``rshunt`` of 1 TOhm was tried to help convergence of the tree's high-impedance nodes. It did not remove the gmin stepping and moved VOUT by 1.8 mV, so it was dropped.
