* Gaussian-windowed 3.9 GHz tone across a 50 ohm port, for the spectrum reader tests
* Run in tests/cases with `ngspice -b spectrum_tone.sp`; the falling clock edge is taken at 1 ns.
.param amp=0.25 sigma=0.3n f0=3.9g t0=2.5n
.param pi=3.14159265358979
Bp p 0 V = 0.5*amp*exp(-(time-t0)*(time-t0)/(2*sigma*sigma))*cos(2*pi*f0*(time-t0))
Bn n 0 V = -0.5*amp*exp(-(time-t0)*(time-t0)/(2*sigma*sigma))*cos(2*pi*f0*(time-t0))
R1 p n 50

.control
set num_threads=1
set wr_vecnames
tran 5p 5n
wrdata spectrum_tone.txt v(p) v(n)
set wr_singlescale
tran 5p 3n
wrdata spectrum_truncated.txt v(p)-v(n)
.endc
.end
