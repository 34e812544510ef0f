* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@

* Input: high from time 0, holding the cell's state, while the side
* inputs rise in one ramp; then down once, 20% to 80% in one slew
.param vdd=@VDD@ slew=@SLEW@ load=@LOAD@
.param ramp={slew/0.6} lead={ramp+@SIDE_SETTLE@}
v@INPUT@ @INPUT@ 0 pwl(0 {vdd} {lead} {vdd} {lead+ramp} 0)
@SOURCES@

* Cell and load
@INSTANCE@
cload @OUTPUT@ 0 {load}
@OTHER_LOADS@
.option klu method=gear reltol=1e-3 chgtol=1e-16

.control
set num_threads=1
let char_low = 0.2 * @VDD@
let char_mid = 0.5 * @VDD@
let char_high = 0.8 * @VDD@
foreach slew @SLEWS@
  foreach load @LOADS@
    * Window after the side inputs, and a step short of the faster edge
    setplot const
    let char_ramp = $slew / 0.6
    let char_lead = char_ramp + @SIDE_SETTLE@
    let char_window = char_ramp + @SETTLE_BASE@ + @SETTLE_PER_FARAD@ * $load
    let char_end1 = char_lead + char_window
    let char_edge = @EDGE_BASE@ + @EDGE_PER_FARAD@ * $load
    let char_step = (char_ramp + char_edge - abs(char_ramp - char_edge)) / 2 / @STEPS_PER_EDGE@
    let char_stop = char_end1 + 2 * char_step
    alterparam slew = $slew
    alterparam load = $load
    reset
    tran $&char_step $&char_stop 0 $&char_step

    * Input falling
    meas tran char_in1 when v(@INPUT@)=$&char_mid td=$&char_lead fall=1
    meas tran char_mid1 when v(@OUTPUT@)=$&char_mid td=$&char_lead @FIRST@=1
    meas tran char_low1 when v(@OUTPUT@)=$&char_low td=$&char_lead @FIRST@=1
    meas tran char_high1 when v(@OUTPUT@)=$&char_high td=$&char_lead @FIRST@=1
    meas tran char_level1 find v(@OUTPUT@) at=$&char_end1
    meas tran char_supply_sum1 integ i(v@POWER@) from=$&char_lead to=$&char_end1
    meas tran char_supply_end1 find i(v@POWER@) at=$&char_end1
    meas tran char_input_sum1 integ i(v@INPUT@) from=$&char_lead to=$&char_end1
    meas tran char_input_end1 find i(v@INPUT@) at=$&char_end1

    * Charges beyond the standing currents
    let char_delay1 = char_mid1 - char_in1
    let char_slew1 = abs(char_high1 - char_low1)
    let char_supply1 = char_window * char_supply_end1 - char_supply_sum1
    let char_input1 = char_window * char_input_end1 - char_input_sum1
    echo "point slew=$slew load=$load ramp=$&char_ramp window=$&char_window delay1=$&char_delay1 slew1=$&char_slew1 level1=$&char_level1 supply1=$&char_supply1 input1=$&char_input1"
    destroy all
  end
end
echo "characterised"
.endc
.end
