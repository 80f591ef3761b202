* driftaudit held state of @CELL@ at @CORNER@ as a DC point from a nodeset
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option gmin=1e-15

* SUPPLIES
@SUPPLIES@
vin_a a 0 0
cload x 0 5f

xdut @PORT_NODES@ @CELL@

.nodeset @NODESET@

.control
set num_threads=1
op
@VALUES@
echo DA done
quit
.endc
.end
