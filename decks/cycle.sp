* driftaudit cycle @CELL@ at @CORNER@, slew @SLEW@ ns, load @LOAD@ pF, period @PERIOD@ ns
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* SUPPLIES
vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0

* SUPPLY CHARGE
* Each supply current charges a 1 pF capacitor, whose voltage is then the charge in pC.
* The solver integrates it on its own time steps, which keeps the charge exact across the
* switching instants that a sum over the saved points misses.
fvpwr qvpwr 0 vvpwr 1
cqvpwr qvpwr 0 1p
fvpb qvpb 0 vvpb 1
cqvpb qvpb 0 1p
.ic v(qvpwr)=0 v(qvpb)=0

* STIMULUS
va a 0 pwl(0 0 @RISE_START@ 0 @RISE_END@ @VDD@ @FALL_START@ @VDD@ @FALL_END@ 0)
vsleep sleep 0 0
cload x 0 @LOAD_FARAD@

xdut @PORT_NODES@ @CELL@

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@

* SUPPLY CHARGE
meas tran qvpwr find v(qvpwr) at=@STOP@
meas tran qvpb find v(qvpb) at=@STOP@

* OUTPUT LEVELS
meas tran xhigh find v(x) at=@FALL_START@
meas tran xlow find v(x) at=@STOP@
echo DA cycle qvpwr=$&qvpwr qvpb=$&qvpb xhigh=$&xhigh xlow=$&xlow
echo DA done
quit
.endc
.end
