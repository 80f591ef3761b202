* driftaudit cost three transients and one operating point of an RC
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
compose stops values 2n 3n 4n
let point = 0
while point < 3
  let stop = stops[point]
  tran 10p $&stop
  let vend = v(out)[length(v(out)) - 1]
  echo DA point=$&point vend=$&vend
  setplot const
  destroy all
  let point = point + 1
end
op
let vdc = v(out)
echo DA point=3 vdc=$&vdc
echo DA done
quit
.endc
.end
