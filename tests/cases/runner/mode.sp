* ngspice compatibility mode of the run
v1 a 0 1
r1 a 0 1k

.control
op
echo mode $ngbehavior
.endc
.end
