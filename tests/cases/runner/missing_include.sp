* divider with an include that is not there
.include "absent.spice"
v1 in 0 1.2
r1 in out 1k
r2 out 0 1k
.control
op
echo DA done
quit
.endc
.end
