* divider half
v1 in 0 1.2
r1 in out 1k
r2 out 0 1k
.control
op
let vout = v(out)
wrdata half.txt v(out)
echo DA point=0 vout=$&vout
echo DA done
quit
.endc
.end
