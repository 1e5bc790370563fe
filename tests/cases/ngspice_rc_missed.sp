rc step whose measure finds nothing, a deck for the tests of tdc/ngspice.py
.include $ROOT/tests/cases/ngspice_rc_cell.sp
VIN in 0 PULSE(0 {vdd} 0 1p 1p 10n 20n)
X1 in out rc
.control
tran 10p 5n
meas tran t_over when v(out)=3.6 rise=1
wrdata out.dat v(out)
.endc
.end
