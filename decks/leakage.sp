* driftaudit leakage @CELL@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option gmin=1e-15

* SUPPLIES
@SUPPLIES@

* INPUTS
@INPUTS@

xdut @PORT_NODES@ @CELL@

.control
set num_threads=1

* STATES
@VECTORS@

let point = 0
while point < @COUNT@
@INPUT_ALTERS@
  op
@CURRENTS@
  let vout = v(@OUTPUT_NODE@)
  echo DA point=$&point vout=$&vout @CURRENT_ECHO@
  setplot const
  destroy all
  let point = point + 1
end
echo DA done
quit
.endc
.end
