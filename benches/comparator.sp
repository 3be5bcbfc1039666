MADRA comparator pair behind the comparator mux, offset and kickback from slow input ramps
* The final decision follows d10 by half a cycle, so the bench strobes once every half-cycle.
.param period={0.5/fclk} strobe_high=40n edge=0.2n t0=100n
.param threshold={(vrefp-vrefn)/4}
.param kick_input=0.305
* Strobe 0 takes kick_input, where the first comparator lost d11 at ss_cold. The next count
* strobes ramp across +threshold from hi_first and the last count strobes across -threshold from
* lo_first, one step a strobe. The first pass steps 16 mV over +-192 mV, nearly the whole
* redundancy window, so a trip point that far out still gives a figure. The second pass steps 1 mV
* over +-10 mV about the first pass's trip points.
.param ramp_step=16m ramp_count=25
.param hi_first={threshold-192m} lo_first={-threshold-192m}
.param hi_last={hi_first+(ramp_count-1)*ramp_step} lo_last={lo_first+(ramp_count-1)*ramp_step}
.param t_hi={t0+period} t_lo={t0+(ramp_count+1)*period}
.param t_end={t0+2*ramp_count*period+strobe_high}
.csparam t0={t0}
.csparam period={period}
.csparam threshold={threshold}
.csparam half_vdd={vdd/2}
.options reltol=1e-4 method=gear

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcomp_meter vdd vdd_comp 0
Vrefp_src vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 50
Vrefn_src vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 50
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* STAGE OUTPUT
* 500 ohm into 1.65 pF of MIM on each side stands for the op-amp output and its load. Above its
* Miller pole the output looks like about 1/gm of the second stage, so the load capacitor takes the
* first nanoseconds of a kick. The ramps are straight lines through hi_first + (k - 1) ramp_step at
* the k-th strobe of the ramp, and so on for lo_first.
.param ramp_edge=5n
Voutp_src outp_src 0 PWL(0 {vcm+kick_input/2} {t_hi-period/2} {vcm+kick_input/2}
+ {t_hi-period/2+ramp_edge} {vcm+(hi_first-ramp_step/2)/2} {t_lo-period/2} {vcm+(hi_last+ramp_step/2)/2}
+ {t_lo-period/2+ramp_edge} {vcm+(lo_first-ramp_step/2)/2} {t_end+period/2} {vcm+(lo_last+ramp_step/2)/2})
Voutn_src outn_src 0 PWL(0 {vcm-kick_input/2} {t_hi-period/2} {vcm-kick_input/2}
+ {t_hi-period/2+ramp_edge} {vcm-(hi_first-ramp_step/2)/2} {t_lo-period/2} {vcm-(hi_last+ramp_step/2)/2}
+ {t_lo-period/2+ramp_edge} {vcm-(lo_first-ramp_step/2)/2} {t_end+period/2} {vcm-(lo_last+ramp_step/2)/2})
Routp outp_src outp 500
Routn outn_src outn 500
XCoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 mult=1
XCoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 mult=1

* STROBE
Vstrobe_src strobe_n 0 PULSE({vdd} 0 {t0-edge/2} {edge} {edge} {strobe_high} {period})
Xstrobe strobe_n 0 0 vdd vdd cclk sky130_fd_sc_hd__inv_4

* COMPARATOR MUX
* The COMPARATOR MUX section of madra_stage, line for line. The select points the comparators at
* the stage output, as for the final decision, and the other leg sits at vcm.
.subckt comparator_mux inp inn outp outn sel selb cinp cinn vdd vss
XMCIPn inp selb cinp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCIPp inp sel cinp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCINn inn selb cinn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCINp inn sel cinn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCOPn outp sel cinp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCOPp outp selb cinp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCONn outn sel cinn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCONp outn selb cinn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends comparator_mux
Xmux vcm vcm outp outn vdd 0 cinp cinn vdd 0 comparator_mux

* COMPARATORS AND LADDER
Xladder vrefp vrefn th_hi th_lo 0 madra_ladder
Xcomp_hi cinp cinn th_hi th_lo cclk qhi qhib vdd_comp 0 madra_comparator
Xcomp_lo cinp cinn th_lo th_hi cclk qlo qlob vdd_comp 0 madra_comparator

.control
set num_threads=1
save v(outp_src) v(outn_src) v(cinp) v(cinn) v(cclk) v(qhi) v(qlo) v(xcomp_hi.outa)
+ v(xcomp_hi.outb) v(xcomp_lo.outa) v(xcomp_lo.outb) i(vcomp_meter)

* Both passes run the same schedule with ramps of their own. Vectors made between the two runs
* would be shadowed by the first run's, so each pass derives its times after its own run.
set pass = 1
set count = 25
set reversals = 0
repeat 2
  let tstop = t0 + 2 * $count * period + 45n
  tran 1n $&tstop 0 20n
  let window = period / 4
  let t_hi = t0 + period
  let t_lo = t_hi + $count * period
  let source = v(outp_src) - v(outn_src)
  let hi_split = abs(v(xcomp_hi.outa) - v(xcomp_hi.outb))
  let lo_split = abs(v(xcomp_lo.outa) - v(xcomp_lo.outb))

  * TRIP POINTS
  * The first strobe of each ramp decides low and the last high. The trip point lies midway between
  * the strobe that first decides high and the one before it.
  let hi_from = t_hi - period / 2
  let hi_to = t_lo - period / 2
  meas tran hi_rise when v(qhi)=$&half_vdd rise=1 from=$&hi_from to=$&hi_to
  let hi_at = t_hi + floor((hi_rise - t_hi) / period) * period
  let hi_before = hi_at - period
  meas tran hi_input find source at=$&hi_at
  meas tran hi_input_before find source at=$&hi_before
  let lo_from = hi_to
  let lo_to = t_lo + $count * period
  meas tran lo_rise when v(qlo)=$&half_vdd rise=1 from=$&lo_from to=$&lo_to
  let lo_at = t_lo + floor((lo_rise - t_lo) / period) * period
  let lo_before = lo_at - period
  meas tran lo_input find source at=$&lo_at
  meas tran lo_input_before find source at=$&lo_before
  let hi_trip = (hi_input + hi_input_before) / 2
  let lo_trip = (lo_input + lo_input_before) / 2

  * REVERSALS
  * Past its trip point a comparator must decide high on every later strobe of its ramp.
  let hi_after = hi_rise + 1n
  meas tran hi_least min v(qhi) from=$&hi_after to=$&hi_to
  let lo_after = lo_rise + 1n
  meas tran lo_least min v(qlo) from=$&lo_after to=$&lo_to
  let reversed = $reversals + (hi_least lt half_vdd) + (lo_least lt half_vdd)
  set reversals = "$&reversed"

  if $pass eq 1

    * KICK AT THE MUX OUTPUT
    * The kick is the largest departure of the mux output from its value 0.5 ns before the
    * midpoint of strobe 0, from then until comp_hi has decided, so the early part of the strobe
    * edge is included. The dip is the largest fall below that value.
    let kick_near = t0 - window
    meas tran kick_clock when v(cclk)=$&half_vdd rise=1 from=$&kick_near
    meas tran kick_resolved when hi_split=$&half_vdd rise=1 from=$&kick_clock
    let kick_settled = kick_clock + 10n
    meas tran kick_q find v(qhi) at=$&kick_settled
    let kick_before = kick_clock - 0.5n
    let mux_diff = v(cinp) - v(cinn)
    let mux_cm = (v(cinp) + v(cinn)) / 2
    meas tran still_diff find mux_diff at=$&kick_before
    meas tran still_cm find mux_cm at=$&kick_before
    let kick_diff = abs(mux_diff - still_diff)
    let kick_cm = abs(mux_cm - still_cm)
    meas tran kick_diff_v max kick_diff from=$&kick_before to=$&kick_resolved
    meas tran kick_cm_v max kick_cm from=$&kick_before to=$&kick_resolved
    meas tran least_diff_v min mux_diff from=$&kick_before to=$&kick_resolved
    let kick_diff_mv = kick_diff_v * 1e3
    let kick_cm_mv = kick_cm_v * 1e3
    let dip_diff_mv = (still_diff - least_diff_v) * 1e3
    let kick_high = kick_q gt half_vdd
    set kick_diff_mv = "$&kick_diff_mv"
    set kick_cm_mv = "$&kick_cm_mv"
    set dip_diff_mv = "$&dip_diff_mv"
    set kick_decision = "$&kick_high"

    * SUPPLY CURRENT
    * Both comparators over whole strobe periods of the ramps.
    let current_from = t_hi - period / 2
    let current_to = current_from + 2 * $count * period
    meas tran comparators_a avg i(vcomp_meter) from=$&current_from to=$&current_to
    let each_ua = comparators_a / 2 * 1e6
    set comparator_current_ua = "$&each_ua"

    * SECOND PASS
    * 1 mV steps over +-10 mV about each trip point of the first pass, which is known within 8 mV.
    let hi_start = hi_trip - 10m
    let lo_start = lo_trip - 10m
    alterparam ramp_step=1m
    alterparam ramp_count=21
    alterparam hi_first=$&hi_start
    alterparam lo_first=$&lo_start
    set count = 21
    reset
  end
  set pass = 2
end

* OFFSETS
let offset_hi_mv = (hi_trip - threshold) * 1e3
let offset_lo_mv = (lo_trip + threshold) * 1e3
let offset_mv = max(abs(offset_hi_mv), abs(offset_lo_mv))
let offset_margin_mv = 60 - offset_mv

* DECISION TIME
* From the strobe's mid-supply crossing until the latch outputs are half a supply apart, on the two
* strobes beside each trip point, where the overdrive is under 1 mV.
let near = hi_at - window
meas tran hi_clock when v(cclk)=$&half_vdd rise=1 from=$&near
meas tran hi_resolved when hi_split=$&half_vdd rise=1 from=$&hi_clock
let near = hi_before - window
meas tran hi_clock_before when v(cclk)=$&half_vdd rise=1 from=$&near
meas tran hi_resolved_before when hi_split=$&half_vdd rise=1 from=$&hi_clock_before
let near = lo_at - window
meas tran lo_clock when v(cclk)=$&half_vdd rise=1 from=$&near
meas tran lo_resolved when lo_split=$&half_vdd rise=1 from=$&lo_clock
let near = lo_before - window
meas tran lo_clock_before when v(cclk)=$&half_vdd rise=1 from=$&near
meas tran lo_resolved_before when lo_split=$&half_vdd rise=1 from=$&lo_clock_before
let decision_hi = max(hi_resolved - hi_clock, hi_resolved_before - hi_clock_before)
let decision_lo = max(lo_resolved - lo_clock, lo_resolved_before - lo_clock_before)
let decision_ns = max(decision_hi, decision_lo) * 1e9
let decision_margin_ns = 3 - decision_ns

echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mv = $&offset_mv"
echo "offset_margin_mv = $&offset_margin_mv"
echo "reversals = $reversals"
echo "decision_ns = $&decision_ns"
echo "decision_margin_ns = $&decision_margin_ns"
echo "kick_diff_mv = $kick_diff_mv"
echo "kick_cm_mv = $kick_cm_mv"
echo "dip_diff_mv = $dip_diff_mv"
echo "kick_decision = $kick_decision"
echo "comparator_current_ua = $comparator_current_ua"
.endc
.end
