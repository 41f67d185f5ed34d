thd of a behavioural nonlinearity against ngspice fourier
vin in 0 sin(0 1 1meg)
bout out 0 v = tanh(0.6*v(in)) + 0.01*v(in)*v(in)
rout out 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 2n 4u 0 2n
fourier 1meg v(out)
wrdata fourier.txt v(in) v(out)
.endc
.end
