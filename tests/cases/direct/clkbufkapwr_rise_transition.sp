* clkbufkapwr_2 A to X rise_transition at ff_n40C_1v95, slew 1.2877 ns, load 0.02695 pF
@MODELS@
.include "@NETLIST@"
.temp -40
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* SUPPLIES
vkapwr kapwr 0 1.95
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.95
vvpwr vpwr 0 1.95

* STIMULUS
* Liberty slew 1.2877 ns between 20 % and 80 % is a full ramp of 1.2877 / 0.6 ns.
va a 0 pwl(0 0 20p 0 2.166167n 1.95)
cload x 0 0.02695p
xdut a kapwr vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_clkbufkapwr_2

.control
echo DA ngbehavior=$ngbehavior
tran 1p 5n 0 1p
meas tran tlow when v(x)=0.39 rise=1
meas tran thigh when v(x)=1.56 rise=1
let transition = (thigh - tlow) * 1e9
let vend = v(x)[length(v(x)) - 1]
echo DA rise_transition=$&transition vend=$&vend
quit
.endc
.end
