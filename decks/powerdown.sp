* driftaudit input domain powered down @CELL@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option gmin=1e-15 method=gear reltol=1e-4

* SUPPLIES
@SUPPLIES@

* INPUT DOMAIN
@RAIL_SOURCE@ @RAIL_NODE@ 0 pwl(0 0 1 0)
vin_a a 0 pwl(0 0 1 0)
cload @OUTPUT_NODE@ 0 @LOAD@

xdut @PORT_NODES@ @CELL@

.control
set num_threads=1

* POWERED DOWN AT DC
op
@DC_VALUES@
setplot const
destroy all

* POWER-DOWN FROM EACH POWERED STATE
@VECTORS@

let start = 0
while start < @COUNT@
  let from = afrom[start]
  alter @vin_a[pwl] = [ 0 $&from @DELAY@ $&from @OFF@ 0 ]
  alter @@RAIL_SOURCE@[pwl] = [ 0 @LOW@ @DELAY@ @LOW@ @OFF@ 0 ]
  tran @STEP@ @HOLD@ 0 @STEP@
  let last = length(time) - 1
  let point = 1 + 3 * start
@START_VALUES@
  let point = point + 1
@LATE_VALUES@
  let point = point + 1
@END_VALUES@
  setplot const
  destroy all
  let start = start + 1
end
echo DA done
quit
.endc
.end
