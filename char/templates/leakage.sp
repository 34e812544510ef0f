* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@

* Every input at a level set for each state
.param vdd=@VDD@ @LEVELS@
@SOURCES@

* Cell
@INSTANCE@

.control
set num_threads=1
@LOOPS@
@SETTINGS@
    reset
    op
    let char_power = -(@POWER@)
    echo "state @STATE@ power=$&char_power"
    destroy all
@ENDS@
echo "characterised"
.endc
.end
