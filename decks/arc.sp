* driftaudit arc @CELL@ @PIN@ to @OUTPUT@ @EDGE@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* SUPPLIES
@SUPPLIES@

* STIMULUS
vin @PIN_NODE@ 0 pwl(0 0 1 0)
@SIDES@
cload @OUTPUT_NODE@ 0 1f

xdut @PORT_NODES@ @CELL@

* SUPPLY CHARGE
@INTEGRATORS@

.control
set num_threads=1

* POINTS
@VECTORS@

let point = 0
while point < @COUNT@
  let t1 = @LEAD@
  let t2 = t1 + ramp[point]
  let stop = tstop[point]
  let maxstep = ramp[point] / 10
  if maxstep > stop / 400
    let maxstep = stop / 400
  end
  let cap = load[point]
  let from = vfrom[point]
  let to = vto[point]
  let threshold = vthreshold[point]
@SIDE_ALTERS@
  alter cload = $&cap
  alter @vin[pwl] = [ 0 $&from $&t1 $&from $&t2 $&to ]
  tran $&maxstep $&stop 0 $&maxstep
  meas tran tin when v(@PIN_NODE@)=$&threshold cross=1
  meas tran tout when v(@OUTPUT_NODE@)=@OUT_THRESHOLD@ @OUT_EDGE@=1
  meas tran tfirst when v(@OUTPUT_NODE@)=@OUT_SLEW_FIRST@ @OUT_EDGE@=1
  meas tran tsecond when v(@OUTPUT_NODE@)=@OUT_SLEW_SECOND@ @OUT_EDGE@=1
@CHARGE_MEASURES@
  let vstart = v(@OUTPUT_NODE@)[0]
  let vend = v(@OUTPUT_NODE@)[length(v(@OUTPUT_NODE@)) - 1]
  echo DA point=$&point tin=$&tin tout=$&tout tfirst=$&tfirst tsecond=$&tsecond vstart=$&vstart vend=$&vend stop=$&stop @CHARGE_ECHO@
  setplot const
  destroy all
  let point = point + 1
end
echo DA done
quit
.endc
.end
