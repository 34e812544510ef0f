* Arbiter bench, sr_arbiter_1 beside the nearest kit arbiter

* Supply
vdd vdd 0 {vdd}

* Requests, 30 ps ramps from 0 to vdd, REQ_B later than REQ_A by skew
* (positive: A first). Both stay high for hold, time enough for a
* metastable latch to resolve, then REQ_A falls, and REQ_B gap later,
* so that the last run shows the release.
.param skew=0 start=150p ramp=30p hold=1n gap=300p

* One pair for each arbiter
* Level 1 while searched, else 0
.param ours_on=1 kit_on=0
vreqa req_a 0 pwl(0 0 {start} 0 {start+ramp} {ours_on*vdd} {start+hold} {ours_on*vdd} {start+hold+ramp} 0)
vreqb req_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {ours_on*vdd} {start+hold+gap} {ours_on*vdd} {start+hold+gap+ramp} 0)
vkitreqa kit_req_a 0 pwl(0 0 {start} 0 {start+ramp} {kit_on*vdd} {start+hold} {kit_on*vdd} {start+hold+ramp} 0)
vkitreqb kit_req_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {kit_on*vdd} {start+hold+gap} {kit_on*vdd} {start+hold+gap+ramp} 0)

* End of the request window, where REQ_A starts to fall, and end of the
* release, both for the control section
.csparam decide={start+hold}
.csparam finish={start+hold+gap+ramp+100p}

* Arbiter, each grant loaded by 5 fF, about two inputs of the kit's
* NAND gates (sg13g2_nand2_1)
xarb req_a req_b gnt_a gnt_b vdd 0 sr_arbiter_1
cgnta gnt_a 0 5f
cgntb gnt_b 0 5f

* Kit arbiter, same loads
* Requests on B, latch feedback on A
xkitna kit_na kit_nb kit_req_a vdd 0 sg13g2_nand2_1
xkitnb kit_nb kit_na kit_req_b vdd 0 sg13g2_nand2_1
* One inverter to each grant
xkitga kit_gnt_a kit_na vdd 0 sg13g2_inv_1
xkitgb kit_gnt_b kit_nb vdd 0 sg13g2_inv_1
ckitgnta kit_gnt_a 0 5f
ckitgntb kit_gnt_b 0 5f

.control
set num_threads=1

* Skew window and bisection steps; skews in seconds
let skew_low = -100e-12
let skew_high = 100e-12
let steps = 16

* State of the search, made before the first run so that it lasts
* across the runs' plots
let which = 0
let low = skew_low
let high = skew_high
let skew = 0
let offset = 0
let a_wins = 0
let run = 0
let in_window = 1
let offset_ps = 0
let resolve_ps = 0
let overlap_mv = 0

* One search for each arbiter
* which 0: sr_arbiter_1; 1: kit arbiter
while which lt 2
  * Nets and name of this arbiter
  if which eq 0
    set arbiter = "arbiter"
    set request_a = req_a
    set request_b = req_b
    set grant_a = gnt_a
    set grant_b = gnt_b
    alterparam ours_on = 1
    alterparam kit_on = 0
  else
    set arbiter = "kit arbiter"
    set request_a = kit_req_a
    set request_b = kit_req_b
    set grant_a = kit_gnt_a
    set grant_b = kit_gnt_b
    alterparam ours_on = 0
    alterparam kit_on = 1
  end
  let low = skew_low
  let high = skew_high
  let run = 0
  let in_window = 1

  * Bisection of the balance skew
  * The first two runs try the ends of the window, where B must win at
  * the low end and A at the high end, which leaves the interval as it
  * is; each later run halves it. A run's winner is A when, at the end
  * of the request window, GNT_A is above vdd/2 and GNT_B is not. Every
  * other state counts as B winning, including neither grant above
  * vdd/2, a latch still undecided: such a run lies in a sliver about
  * the balance where resolution outlasts the window, so counting it
  * for B moves the balance found by at most that sliver's width.
  * alterparam takes the skew as echoed, to six digits: within 0.05 fs
  * in this window, well under the final interval of 3 fs.
  * Each run limits its step to 1 ps, so that the figures do not hinge
  * on ngspice's error control.
  while (run lt steps + 2) and in_window
    let skew = (low + high) / 2
    if run eq 0
      let skew = skew_low
    end
    if run eq 1
      let skew = skew_high
    end
    alterparam skew = $&skew
    reset
    tran 1p $&decide 0 1p
    let half = v(vdd)[0] / 2
    let last = length(time) - 1
    let a_wins = (v($grant_a)[last] gt half) and (v($grant_b)[last] lt half)
    echo $arbiter run $&run at skew $&skew s, A wins $&a_wins
    if a_wins
      let high = skew
    else
      let low = skew
    end
    if run lt 2
      let in_window = a_wins eq run
    end
    let run = run + 1
  end

  if in_window
    * Balance skew, the middle of the final interval
    let offset = (low + high) / 2
    let offset_ps = offset * 1e12

    * Resolution, A first by 1 ps past the balance: the later request's
    * vdd/2 crossing (REQ_B's, for a balance above -1 ps) to GNT_A's
    * vdd/2 rise
    let skew = offset + 1e-12
    alterparam skew = $&skew
    reset
    tran 1p $&decide 0 1p
    let half = v(vdd)[0] / 2
    meas tran a_cross when v($request_a)=$&half rise=1
    meas tran b_cross when v($request_b)=$&half rise=1
    meas tran a_grant when v($grant_a)=$&half rise=1
    let later = (a_cross + b_cross + abs(a_cross - b_cross)) / 2
    let resolve_ps = (a_grant - later) * 1e12

    * Overlap at the balance: the highest level of the lower grant,
    * min(a, b) written (a + b - abs(a - b)) / 2, from the later
    * request's vdd/2 crossing to REQ_A's vdd/2 fall; the run goes on
    * through the release
    let skew = offset
    alterparam skew = $&skew
    reset
    tran 1p $&finish 0 1p
    let half = v(vdd)[0] / 2
    meas tran a_cross when v($request_a)=$&half rise=1
    meas tran b_cross when v($request_b)=$&half rise=1
    meas tran a_fall when v($request_a)=$&half fall=1
    let later = (a_cross + b_cross + abs(a_cross - b_cross)) / 2
    let lower = (v($grant_a) + v($grant_b) - abs(v($grant_a) - v($grant_b))) / 2
    meas tran lower_top max lower from=$&later to=$&a_fall
    let overlap_mv = lower_top * 1e3

    * Figures, the kit's as kit_*
    if which eq 0
      print offset_ps resolve_ps overlap_mv
    else
      let kit_offset_ps = offset_ps
      let kit_resolve_ps = resolve_ps
      let kit_overlap_mv = overlap_mv
      print kit_offset_ps kit_resolve_ps kit_overlap_mv
    end
  else
    echo $arbiter: the crossing is not in the skew window from $&skew_low to $&skew_high s, so no figures
  end
  let which = which + 1
end
.endc
.end
