* driftaudit operating point @CELL@ in state @STATE@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option gmin=1e-15

* SUPPLIES
@SUPPLIES@

* INPUTS
@INPUTS@

xdut @PORT_NODES@ @CELL@

.op
.end
