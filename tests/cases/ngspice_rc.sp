rc step, a deck for the tests of tdc/ngspice.py
* The test's header gives vdd and the temperature. The deck's own rc (1 ns)
* stands unless a netlist in front of the deck defines rc first.
.include $ROOT/tests/cases/ngspice_rc_cell.sp
VIN in 0 PULSE(0 {vdd} 0 1p 1p 10n 20n)
X1 in out rc
.control
tran 10p 5n
meas tran t_half when v(out)=0.9 rise=1
wrdata out.dat v(out)
.endc
.end
