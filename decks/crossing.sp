* driftaudit crossing @CIRCUIT@ at @CORNER@, A at 0 and @LOW@ V, gmin @GMIN@
@MODELS@
@NETLISTS@
.temp @TEMP@
.option gmin=@GMIN@

* SUPPLIES
@SUPPLIES@

* INPUT
vin a 0 0

* CELLS
@INSTANCES@

.control
set num_threads=1

* STATES
@VECTORS@

let point = 0
while point < @COUNT@
  let level = in_a[point]
  alter vin = $&level
  op
@CURRENTS@
@VOLTAGES@
  echo DA point=$&point va=$&level @ECHO@
  setplot const
  destroy all
  let point = point + 1
end
echo DA done
quit
.endc
.end
