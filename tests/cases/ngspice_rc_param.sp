rc step run to a stop time given as a parameter, a deck for the tests of tdc/ngspice.py
* The bench's .csparam run_stop sets the transient's end.
.include $ROOT/tests/cases/ngspice_rc_cell.sp
VIN in 0 PULSE(0 {vdd} 0 1p 1p 10n 20n)
X1 in out rc
.control
let t_end = run_stop
tran 10p $&t_end
meas tran t_half when v(out)=0.9 rise=1
wrdata out.dat v(out)
.endc
.end
