* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.include @NETLIST@
@EXTRA@

* Supplies and inputs
* enable rises once the ring has settled, rst_n stays high.
vdd VDD 0 @VDD@
vss VSS 0 0
venable enable 0 pwl(0 0 100p 0 120p @VDD@)
vreset rst_n 0 @VDD@

.option method=gear
.tran @STEP@ @STOP@ 0 @STEP@

.control
set num_threads=1
run

* Periods 2 to 7 at the probe
let ring_half = @VDD@ / 2
meas tran ring_start when v(@PROBE@)=$&ring_half rise=2
meas tran ring_end when v(@PROBE@)=$&ring_half rise=7
let period = (ring_end - ring_start) / 5
print period
echo "ring simulated"
.endc
.end
