"""Slorq measurements: simulated waveforms to the specification's figures.

Modules (each has a command line, ``python3 -m meas.NAME ...``, that prints
figures as ``name = number`` lines and exits with status 2, printing no
figure, on missing, short or garbled input):

- wave:  reading ngspice ``wrdata`` files, printing figures
- edges: threshold crossings and mid-swing levels
- quad:  quadrature spacing error of the four phase buffers' outputs
- lock:  lock status, static phase error and the phase-error series
- step:  settling time and overshoot after a phase step; model agreement
- spur:  reference spur from the output spectrum, from its phase alone, and from the pump current
- power: mean supply power over the final whole reference periods
- osc:   tuning range, band overlap and slopes from the oscillator bench's table

Only numpy is used.
"""
