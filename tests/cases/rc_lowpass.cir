RC low-pass for wrdata test inputs
V1 in 0 DC 0 AC 1 PULSE(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n

.control
set wr_vecnames
set wr_singlescale
set numdgt=10

* Small-signal response
ac dec 20 1k 100meg
wrdata rc_lowpass_ac.dat v(out) v(in)

* Step response
tran 10n 10u 0 10n
wrdata rc_lowpass_tran.dat v(out) v(in)

* Output noise
noise v(out) V1 dec 20 1 1g
setplot noise1
wrdata rc_lowpass_noise.dat onoise_spectrum
.endc
.end
