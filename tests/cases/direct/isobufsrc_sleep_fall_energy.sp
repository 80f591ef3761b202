* isobufsrc_8 SLEEP to X fall energy with A high at ff_n40C_1v95, slew 1.2877 ns, load 0.00106 pF
@MODELS@
.include "@NETLIST@"
.temp -40
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* SUPPLIES
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.95
vvpwr vpwr 0 1.95

* STIMULUS
* Liberty slew 1.2877 ns between 20 % and 80 % is a full ramp of 1.2877 / 0.6 ns.
va a 0 1.95
vsleep sleep 0 pwl(0 0 20p 0 2.166167n 1.95)
cload x 0 0.00106p
xdut a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_isobufsrc_8

.control
echo DA ngbehavior=$ngbehavior
tran 1p 5n 0 1p
meas tran qvpwr integ i(vvpwr) from=0 to=5n
meas tran qvpb integ i(vvpb) from=0 to=5n
let vend = v(x)[length(v(x)) - 1]
echo DA qvpwr=$&qvpwr qvpb=$&qvpb vend=$&vend
quit
.endc
.end
