Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation. The
first review found ten faults (DR1 to DR10), and the plan was changed for each before
any block was drawn. The second review added five cases (SR1 to SR5) against the plan as
fixed, the review of the first loop added DR11 to DR20, the review of the logic, model
and corners DR21 to DR35, and the review of the loop gain, noise and flip-flop landings
DR36 to DR48. Each table keeps the failing case, its severity, the fix, and the test or
run that covers it. A case whose part is not built yet says so, and its rule is on the
pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - fatal
     - With vctl on the whole triode load, Kvco is 11 to 28 GHz/V at 4.5 GHz. A 5 mV
       ripple then gives a -19 dBc spur, and the loads cut off at ss with vctl at vhi.
     - Each load is a fixed triode PMOS beside a small PMOS on vctl, which holds Kvco
       between 0.5 and 1.2 GHz/V.
     - ring bench (Kvco per band at each corner; outside 0.5 to 1.2 GHz/V at ss and ff,
       listed); loop bench (spur)
   * - DR2
     - fatal
     - Holding Icp*Kvco at one target for every N moves the bandwidth from 11 MHz at
       N = 18 to 17 MHz at N = 12.
     - The target is Icp*Kvco/N.
     - model bench (bandwidth and peaking at N = 12, 15 and 18 at each corner, the worst
       over vtl to vth; the bandwidth row fails, listed); bandsearch sets icp as the code
       nearest 512 over the spread of the two 512-cycle counts, which holds Icp*Kvco/N
   * - DR3
     - fatal
     - The first filter (10 k, 10 pF, C1/30, 120 uA) peaks 1.67 dB at ff, and its third
       pole sits 3.2 times the bandwidth at ss.
     - R1 = 20 k, C1 = 9.5 pF, C2 = C1/50, Icp = 50 uA at N = 18 in 2 uA steps.
     - lpf and cp schematics; model bench (bandwidth and peaking rows, listed where they
       fail)
   * - DR4
     - fatal
     - A single kit XOR for skew nulls 2.5 to 3.1 ps late, because its two arcs differ,
       and chopping does not remove that.
     - Compare XOR(I, Q) with XOR(Ib, Q) through identical gates.
     - dsense check in the test suite (exact quadrature within 0.3 degrees at tt). The
       plan's pin order left 0.9 degrees in an XOR study deck at tt, so both gates take the leading clock on pin A
   * - DR5
     - serious
     - Kvco from two 64-cycle counts is good to only 16 to 24 %.
     - Search counts of 64 cycles, Kvco counts of 512 cycles or more.
     - bandsearch; logic bench cold starts at N = 12, 14, 16 and 18 at each corner's
       model gains. Two 512-cycle counts read Kvco to 9 to 10 % at tt and 17 to 18 % at
       ss (two edges of spread), above the 8 % (listed)
   * - DR6
     - serious
     - Running the calibration search on transistors costs 34 to 64 CPU-minutes a seed.
     - Trims stepped in one transient a seed, the search replayed on short runs.
     - rbuf bench (314 to 689 CPU-s a seed at tt, own runs of 2026-12-22; the
       quadrature and duty rows fail, listed)
   * - DR7
     - serious
     - Releasing vba at bgood while the ring amplitude is near zero is a cold start in
       which both modes can grow.
     - vba rises after bgood through an RC slower than the fast mode's build-up at ss.
     - split schematic; ring bench (10 and 100 ns supply ramps at codes 0 and 31, with a
       kick shaped like the slow mode)
   * - DR8
     - serious
     - The band plan assumed a ring spread of 1.33x from ss to ff, where the PMOS
       mobility gives about 2x. The top code at ff then nears 8.3 GHz.
     - 12.5 ps a stage at ss, a band span of 2.8x at tt, div2 to 9.5 GHz at ff, ck_div
       timed at 1.3 ns.
     - ring bench (stage delay at ss, range); divider bench (div2 toggles to 20 GHz at ff
       with the bench's sharp edges)
   * - DR9
     - serious
     - A lock detector of one count in 32 cycles misses frequency errors under 3.1 %.
     - The count error is summed over 256 reference cycles, and an NDIV write restarts
       the search.
     - logic bench: NDIV 16 to 18 in lock drops lock and relocks; a loop held 2 % off
       never asserts lock
   * - DR10
     - moderate
     - Near the boundary the slow mode runs at 0.67 to 0.79 of the fast frequency, and
       stage 5 sits 90 degrees from stage 1 in both modes.
     - A jump is flagged when a higher code counts no more than a lower one. modedet
       feeds the logic, and benches classify the mode by phase.
     - ring bench (mode of every code by both phases, the boundary against the amplitude
       analysis, modedet against the classification)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - serious
     - The slow mode (theta = 3 pi/8) keeps a positive frequency until g2 = 2.41 g1, and
       there stage 5 lags stage 1 by 90 degrees, exactly as in the fast mode. A sampler of
       Q on I's edge reads 0 in both, so a supply ramp that ends in the slow mode would
       count as fast.
     - The benches classify the mode by the adjacent-stage phase as well (157.5 degrees
       in the fast mode, 67.5 in the slow). modedet needs a second sampler of stage 3 on
       stage 1's edge, which lags 45 degrees in the fast mode and leads 135 in the slow.
     - The case held: a ring bench run left in a slow mode with Q lagging read 0 at
       modedet. The ring bench classifies by both phases, and modedet now samples stage 3
       as well (test_modedet: fast, forward slow and backward slow phases at 4.5 GHz read
       0, 1 and 1)
   * - SR2
     - serious
     - With a comparator offset of 30 mV, a one-bit decision and its chopped twin agree
       for every input within 30 mV of balance, so the search has no valid decision
       there.
     - Run each search once in each chop state and take the mean of the two codes.
     - outcal in the logic and its replay in the rbuf bench; the logic bench's cases of a
       2 sigma comparator offset and of outcal against the replay on six seeds
   * - SR3
     - serious
     - A band's fine range leaves about 0.25 of a band step for drift after the search,
       which a tile warming from -40 to 125 C can exceed.
     - Budget the drift at a fixed code over temperature and supply, and fit it inside
       the vctl window.
     - ring bench, drift_hold row
   * - SR4
     - serious
     - Just past the band's range the loop slips a cycle every 1.8 us while a count error
       of 0 or 1 per window keeps lock asserted.
     - After lock, accumulate the count difference across windows and drop lock when it
       moves by more than one count.
     - logic bench: a loop held 0.22 % off after lock drops lock and restarts the search
   * - SR5
     - moderate
     - The search can keep a band that does not bracket the target, and a restart can
       repeat the same choice.
     - When the bracket check fails, step one band towards the target and check again,
       and set a failure bit when no band within BANDMAX brackets it.
     - logic bench: a band just short of the target steps one band and locks, and no
       bracketing band up to BANDMAX sets band_fail; the loop and model benches choose
       their bands by the same rule on the held-open core

Review of the first loop
------------------------

The first landing was read as netlists, benches and logs, and parts of it were run: the
CI run on a clean clone and the whole core held open at band 15 (tt models) at three
temperature and supply points. A later reading of the plan as changed added DR16 to
DR20, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR11
     - fatal
     - At band 15 and vctl at vmid the held-open core runs 4.760 GHz at 25 C and 0.70 V,
       4.808 GHz at -40 C and 0.735 V, and 4.462 GHz at 125 C and 0.665 V. That 7.3 %
       span is wider than the fine range (4.0 % at 25 C, 2.6 % at 125 C), so a tile that
       locks cold loses lock when it warms.
     - A slow tracking path: two comparators hold vctl between vtl and vth by stepping a
       6-bit trim of ibr while locked.
     - split trim, vctl comparators and track; the ring bench's drift_hold row; the
       logic bench's 7 % drift case
   * - DR12
     - serious
     - The band map runs the ring on an ideal 20 uA ibr with 2 fF on I and Q, and the
       loop's own core runs 6 % faster at the same band and vctl.
     - The ring bench runs the ring as the loop carries it.
     - ring bench on the core held open (bias block's ibr, buffers, div2 and 20 fF on
       every output). In the CI run begun at 05:20 on 2026-12-23 it put N = 18 at band
       23 and 0.304 V at ss and band 14 and 0.325 V at ff, where the loop bench's probe
       chose the same bands at 0.304 and 0.325 V. At tt it chose band 18 at 0.301 V and
       the loop bench band 17 at 0.239 V, since the loop bench aims its search 6 % low
       and the bands now overlap by more than one step
   * - DR13
     - serious
     - The whole transistor loop costs 8.4 CPU-s a simulated ns, so CI would not land on
       two cores, and a reference placed "200 ps late" by a fixed time gave first errors
       of -29 ps at tt and -124 ps at ss.
     - CI runs the settling with a behavioural ring and dividers fitted to the held-open
       core, beside ten reference cycles on transistors started in lock. The settling run
       places the reference from ck_div's computed edge, and the transistor runs from a
       pilot run that stops at ck_div's first edge.
     - loop bench: first_error_ps checked within 20 ps of -200 ps, lock_count and
       lock_correction at every corner; ``make loop-whole`` outside CI
   * - DR14
     - moderate
     - At -40 C the held-open core stops with "timestep too small" at a 3 ps step.
     - ``.option cshunt=1e-17`` (10 aF a node) in the loop decks, and kit inverters
       rather than tie cells or buffers driving every code, whose internal gate nodes lost
       the step. The ten-cycle runs take 4 ps at ff and 5 ps at tt and ss.
     - loop and ring benches at ff in CI
   * - DR15
     - moderate
     - During a 100 ns supply ramp bgood follows vdd and rises before ibr has settled,
       and both buffers share one ibb.
     - bgood waits for the supply and ibr, and each buffer has its own ibb mirror.
     - bias schematic (one mirror a buffer); the bgood wait is listed. bgood's own current
       comparison failed under mismatch on two of four seeds and was enlarged (bias block
       with the rbuf bench's seeds 1 to 8 at tt, ss and ff, own runs of 2026-12-23)
   * - DR16
     - serious
     - With tracking, Kvco still moves from 0.91 GHz/V at 25 C to 0.55 GHz/V at 125 C,
       which takes the bandwidth to about 6.4 MHz hot after a search at 25 C.
     - Hold the fine device's gain over temperature, or let icp follow a compensated
       current.
     - track lets icp follow trk at 22/16 of a code a step from the searched code; model
       bench, bandwidth_drift row with icp after tracking (fails, listed, since the rate
       each corner needs differs and the fine device is not compensated)
   * - DR17
     - serious
     - modedet clocks on ck_i, which comes through the buffer, while stage 3 comes
       straight from the ring. At ss the buffer's delay eats the 28 ps margin of the
       stage-3 sampler.
     - Stage 3 reaches its sampler through an untrimmed copy of the I buffer.
     - core netlist (the copy, loaded as ck_i is); the ring bench prints the sampler's
       margin on the top band (20.1 ps at ss, own run of 2026-12-22) and checks modedet
       at every code, past the boundary and after the ramps
   * - DR18
     - serious
     - With the replica holding the swing, a trim of the tails alone hardly moves the
       frequency.
     - The trim scales ibr ahead of both the tails and the replica.
     - split schematic; tracking block bench (frequency against trk at tt, ss and ff);
       ring bench sweep of frequency against trk
   * - DR19
     - serious
     - A 0.7 % trim step moves the locked vctl by up to 70 mV, against a 93 mV inner
       window narrowed by the comparators' offsets, so the trim can toggle.
     - Steps of 0.4 % or less, each under a third of the window, slewed over about 1 us.
     - tracking block bench (step size and slew); ring bench (vctl moved by one step
       against a third of the window); logic bench drift case with comparators offset by
       2 sigma; model bench (wander from one step)
   * - DR20
     - moderate
     - A ten-cycle run from a preset vctl drifts by the preset's own frequency error
       (about 7 ps a cycle), which swamps a 30 ps step.
     - Run the ten cycles twice from the same preset, on time and 30 ps late, and compare
       the difference of the two phase-error sequences.
     - loop bench: correction_sign from the difference, and step_err_pct against the
       model's response to the same step

Review of the logic, model and corners
--------------------------------------

The tree of the logic, model and corners was read as netlists, benches and logs beside a
CI run on a clean clone, and short block runs at tt were made for the buffer, the ring
under the rbuf bench's seeds and the fine device's operating points. Later readings of the
changed plan added DR29 to DR33, a noise run of the bias lines DR34, and a run of the
AC-coupled buffer concept at the three corners DR35.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR21
     - fatal
     - The buffer's 4-fin input pair gives about 6 % of duty and 6.7 ps of skew a sigma
       on the ring's real swing (375 mV differential peak to peak at ph1), and the trims
       reach about 1.1 sigma. A refused seed keeps the middle codes, so the trimmed
       figures of that run were untrimmed ones.
     - Each ring phase is AC-coupled into an inverter self-biased at its trip point, with
       a 5-bit switched-load duty trim and a 7-bit switched-capacitor skew trim.
     - not built yet (listed); the rbuf bench's quadrature and duty rows stay open
   * - DR22
     - serious
     - The ring's own I-to-Q error under mismatch is 7.3 degrees rms on seeds 1 to 4,
       mostly from the 16-fin, 40 nm tails.
     - Tails of at least four times the gate area.
     - not built yet (listed)
   * - DR23
     - serious
     - The comparator's 6-fin pair has 17.3 mV of offset sigma, 2.5 % of duty or 2.2
       degrees a sigma on dsense's gain.
     - An input pair of 48 fins or more in all three comparators.
     - not built yet (listed)
   * - DR24
     - fatal
     - The fine PMOS on vctl runs from 167 to 69 mV of overdrive across vtl to vth at
       tt, so the local Kvco changes 1.9 times across the tracking window and the
       bandwidth reaches 14.5 MHz.
     - Current-mode fine tuning: a degenerated V-to-I on vctl adds to the trk-scaled
       reference ahead of the tails and the replica.
     - built: a flipped-follower V-to-I in split adds (vdd - vctl - Vsg)/Rs to the
       summing node after the slew RC, and dcell and ring8 have no vctl; short decks of
       the held-open core read the local Kvco within 1.02 times at tt and 1.07 at ss at
       band 15 (own runs of 2026-12-23, branch s6-tune); the ring bench prints
       kvco_linearity and the tuning pole, 1.23, 1.16 and 1.24 times and 1359, 114 and
       1904 MHz at tt, ss and ff in the CI run begun at 00:04 on 2026-12-24, where the map
       read inside the tuning path's ringing; with the reads in passes that wait it out,
       the CI run begun at 06:18 on 2026-12-24 gives 1.017, 1.140 and 1.008, and ss's band
       12 still carries a slow part of its code step's settling (kvco_linearity listed);
       with the model bench's held-open reads taken after the ring settles and the pump's
       input diode at 73 fins the bandwidth row is met at 9.34, 8.49 and 11.18 MHz in the
       same run
   * - DR25
     - serious
     - icp is chosen once from counts, so the bandwidth moves with Kvco over temperature
       after lock (bandwidth_drift 12.66, 1.46 and 29.63 MHz at tt, ss and ff).
     - A self-biased pump, whose unit mirrors the ring's whole reference current, with
       icp as a fine trim of the ratio and track no longer moving icp.
     - built: ibcp is a copy of split's summing diode, cp gives 5 (48 + code)/64 of it
       (pump bench, runs begun at 18:42 on 2026-12-23: -3.3 to +1.5 % from that ratio,
       1.2 to 2.7 % over ibcp moved +-25 %), and track no longer moves icp; bandsearch
       leaves icp at the register's code 16, because a trim from the counts would bring
       the ring current's own spread back (logic document, listed as icp_trim); the
       bandwidth_drift row is met at 8.24, 11.57 and 8.32 MHz in the CI run begun at 06:18
       on 2026-12-24
   * - DR26
     - moderate
     - The count and icp steps reach 9 % and 12.5 %, the model bench reads Icp at vmid
       only and judges N = 15, which the dividers can't set.
     - Counts that resolve the slope to 2 %, Icp read at vtl and vth, N = 12, 14, 16 and
       18, and the counts' one-edge error folded into the worst bandwidth.
     - model bench: Icp at vtl and vth, N = 12, 14, 16 and 18, and the worst over the
       codes with the count one edge off (at ss that raised the worst bandwidth from 13.21
       to 13.93 MHz, own run begun at 12:24 on 2026-12-23); bandsearch counts ck_half
       through a ripple counter (logic built, spread 159 to 913 edges); its leaf hcount is
       drawn of sdff, a static flip-flop of our own, after the core's dff lost counts at ss,
       and sits in the core on ck_half, where make count-core counted exactly at tt, ss and
       ff (own runs begun at 03:09, 03:16 and 03:23 on 2026-12-24, branch s9-count; what it
       leaves is listed as count_bench_drive)
   * - DR27
     - serious
     - The kit flip-flops' parasitic networks put about 9k of the core's 11k equations
       into every core deck, and CI took 372 CPU-minutes.
     - The core's own dff leaf in pfd, div69 and modedet, and the per-bench budget.
     - dff leaf in pfd, div69 and modedet; divider bench at every ratio at the top rate at
       tt, ss and ff; loop bench at tt, ss and ff took 810, 806 and 1077 CPU-s where the
       kit flip-flops took 1518, 1500 and 1951 (own runs of 2026-12-23; 937, 918 and 1185 in
       the CI run begun at 14:46 on 2026-12-23); CI prints each bench's CPU and the total,
       and the overrun (311.2 CPU-minutes in the CI run begun at 06:18 on 2026-12-24) is listed
   * - DR28
     - serious
     - Under mismatch at ff, band 9 runs 2.99 to 6.16 GHz across seeds 1 to 4, so one
       tile can't reach 3.0 GHz. The ring's frequency follows the ratio of its tails'
       current to the replica's, mirrored through separate small devices.
     - The replica becomes a copy of one ring stage on the ring's tail lines, and the
       mirrors that set the absolute current get area.
     - built: the replica is four copies of one stage on vbm and vba, the current-setting
       mirrors have 16 fins at 160 nm, and the bias block's mirrors have area (its ibr
       spread over seeds 1 to 4 fell from 58 to 15 % at tt and from 90 to 23 % at ff,
       modes bench runs of 2026-12-23, branch s6-modes); the modes bench's range_mismatch
       row, the seeds that miss 3.0 or 4.5 GHz, is 0 at tt, ss and ff in the CI run begun at 00:04 on 2026-12-24,
       but band 31 still spreads 16.3 and 22.2 % over the seeds at tt and ff (listed as
       frequency_spread)
   * - DR29
     - fatal
     - Every device whose current reaches all eight stages unfiltered adds about 2q/I of
       relative current noise, about 6.6 ps a device at 20 uA at ss.
     - The shared path carries 0.5 mA or more, or its lines are filtered by 10 pF or
       more, and the jitter deck keeps every bias line as transistors.
     - model bench's jitter deck with bias and split as transistors, each source's share
       printed; with the shared path in split at 440 uA the jitter row read 4.21 ps at ss
       in the CI run begun at 00:04 on 2026-12-24 (19.52 ps before, own run begun at 14:02
       on 2026-12-23), but that run's held-open reads put the loop at N = 18 at 25.4 MHz;
       read after the ring settles, the loop is 8.0 MHz wide and the row reads 8.22 ps in
       the CI run begun at 06:18 on 2026-12-24, with the swing reference's mirror carrying
       the bias block's noise into vbl (jitter listed)
   * - DR30
     - serious
     - With Icp mirrored before the fine current and icp codes down to 8, the loop gain
       moves 3 % over trk and 3.5 % over the window, and the budget sums to 1.46 times.
     - ibcp mirrored after the fine current is added, with icp a fine trim of a fixed
       ratio, 1 + (code - 16)/64.
     - built with DR25: ibcp is taken from the summing diode after the fine current is
       added, and icp is a fine trim of a fixed ratio
   * - DR31
     - moderate
     - A 6-bit skew trim with 0.5 ps steps at ss reaches only 10.6 ps at ff.
     - A 7-bit skew trim, its step bound held at ss and its reach at ff.
     - not built yet (listed)
   * - DR32
     - moderate
     - Swapping I with Ib and Q with Qb leaves each XOR gate computing the same function,
       so the gates' own mismatch is not chopped.
     - In the second chop state the two gates exchange their input pairs.
     - not built yet (listed)
   * - DR33
     - moderate
     - The ring bench cannot fit 9 CPU-minutes a corner with its map, dwells, ramps,
       drift row and boundary.
     - 3 ns a code, vtl and vth as extra dwells, the drift row's far end by short probes,
       and 12 CPU-minutes a corner for the ring.
     - built: 3 ns a code, vtl and vth as extra dwells on the covering bands, the drift
       row's far end by two short runs, the trk sweep at tt only; the bench still took
       1953 to 2058 CPU-s a corner in the CI run begun at 00:04 on 2026-12-24, because the held-open
       core costs about 18 ms a time point; the map now reads in passes at a fixed vctl at
       every corner and waits out the tuning path's ringing after each vctl step and each
       heavy code step, which made it 212 to 254 ns long (listed as ci_budget)
   * - DR34
     - fatal
     - The bias lines add about 19 ps of random jitter at ss, led by the trk slew
       resistor (20 Mohm with 50 fF) and the replica's two devices, where the jitter deck
       with the lines ideal gave 3.88 ps.
     - A slew RC of 10 pF or more with 100 kohm or less, the shared path at 0.5 mA or
       filtered, and a jitter deck with every bias line as transistors.
     - model bench's jitter row at ss with every bias line as transistors: slew RC
       13.73 ps, replica 9.65, mirrors 9.19, 19.52 ps in all (own run begun at 14:02 on
       2026-12-23); with split's 100 kohm and 10 pF slew RC and 440 uA shared path it
       is 4.21 ps (slew RC 0.91, replica 1.79, mirrors 1.72, ring 2.35 ps) in
       the CI run begun at 00:04 on 2026-12-24; with the held-open core read after it
       settles and the swing reference of the drift row's third attempt it is 8.22 ps
       (bias block 5.01, mirrors 3.43, replica 3.21, slew RC 1.99, ring 3.84 ps) in the CI
       run begun at 06:18 on 2026-12-24, and a filter on the swing reference took it to
       5.96 ps in an own run (branch s9-jitter, not merged); the row is open (listed)
   * - DR35
     - moderate
     - With the ring stopped, every self-biased node of the AC-coupled buffer sits at its
       trip point, and the buffer draws 213 to 370 uA with its output undefined.
     - An enable that parks the self-biased nodes and the output while bgood is low.
     - not built yet (comes with the AC-coupled buffer, listed)

Review of the loop gain, noise and flip-flop landings
-----------------------------------------------------

The landing of the self-biased pump, the current-mode tuning and the core's own
flip-flops was read as netlists and as the waveforms of the ten-cycle runs, beside a CI run
on a clean clone (commit c0bc788, begun at 08:24 on 2026-12-24), which ended SIGNOFF OPEN
with 21 of 28 items and gave the figures of the CI run begun at 06:18. The pump was also
run alone into its real filter. A later reading of these fixes, with nothing simulated,
added DR42 to DR48. Where a later case changes an earlier one, the later one stands.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR36
     - fatal
     - The bandwidth rows are met in the model only. Into the real lpf the pump gives
       0.80 and 0.76 of the held Icp at +-20 ps (tt, band 15, 0.215 V), so the model's
       loop gain is 20 to 35 % high and the true bandwidth is about 7.1, 5.9 and 6.9 MHz
       at tt, ss and ff.
     - The pump's transfer is measured into the real lpf, the lost charge is traced and
       removed, and the model takes the measured transfer at vtl, vmid and vth.
     - not built yet: the pump bench into the real lpf is on a branch, the fix in cp and the model's slope are not landed (pending pump_charge_share)
   * - DR37
     - serious
     - The tuning path rings after a vctl step, overshooting about half the step at 2.4,
       1.65 and 3.3 GHz at tt, ss and ff, which means about 30 degrees of phase margin
       in a local loop. The ringing also sets the ring bench's long waits and the
       kvco_linearity misread at ss.
     - Every local loop keeps 45 degrees of phase margin or more with its real loads,
       and the tuning path's pole sits at 300 MHz or more with no peaking over 1 dB.
     - not built yet: the loops bench and its row are not landed (pending tuning_path_ringing, local_loops)
   * - DR38
     - serious
     - Filtering alone can't close the jitter row. At ss the ring gives 3.80 ps and the
       lines 4.46 ps with the swing reference filtered (5.96 ps in all).
     - The ring and the split's shared path are scaled by k, with the filtered swing
       reference.
     - not built yet
   * - DR39
     - moderate
     - The loop is locked where tracking never keeps it (0.215 V at tt and 0.205 V at
       ss, just above vlo), because the loop bench and bandsearch keep the highest band
       whose vmid count is below the target.
     - The band whose vmid count is nearest the target, chosen the same way in the loop
       bench.
     - not built yet: bandsearch's nearest band is on a branch with one failing logic case, not landed (pending band_choice)
   * - DR40
     - moderate
     - CI takes 265 to 311 CPU-minutes, 133 to 156 minutes on a 2-core machine against
       CI's 120.
     - CI within 170 CPU-minutes, with the ringing removed and the waits cut, the ramps
       and boundary reduced, and the idle blocks of the ten-cycle runs cut to their
       input devices.
     - .ci/run prints the total CPU; the reductions are on a branch, not landed (pending ci_budget)
   * - DR41
     - minor
     - The slew bypass's release timer is a 100 Mohm and 100 fF RC in split (R3, C46),
       which no process builds, and its 10 us moves with the passives (6.4 us at ff).
     - seq releases the bypass by counting reference cycles once bgood is up, through a
       core port.
     - not built yet
   * - DR42
     - serious
     - DR36's 5 % acceptance lies outside the loop-gain budget's 2 % for Icp, and a +-5
       ps pair reads the static offset rather than the gain.
     - The model's Icp is the slope of the charge into the real lpf, (Q(+e) - Q(-e)) /
       2e at 5 and 20 ps, at vtl, vmid and vth. The two slopes agree within 5 %, the
       spread over the window and the corners stays within +-2 %, and Q(0) is printed as
       the static offset.
     - not built yet: the pump bench into the real lpf is on a branch, the fix in cp and the model's slope are not landed (pending pump_charge_share)
   * - DR43
     - serious
     - Scaling the ring and the shared path by k alone halves Kvco, the fine range (0.9
       band step) and the loop gain, and one trk step then moves vctl 32 mV against the
       22 mV allowed at ss.
     - The V-to-I scales with the ring, and ibcp's mirror ratio is divided by k.
     - not built yet
   * - DR44
     - serious
     - At k = 2 the total power reaches 12.8 to 13.2 mW against the 13 mW row.
     - k is chosen from each block's measured power at tt and its jitter share, for
       about 4.5 ps at ss and 10 mW or less at tt, and the loop bench prints the power
       by block.
     - not built yet
   * - DR45
     - moderate
     - A local loop at 45 degrees of phase margin peaks 2.4 dB, so DR37's 1 dB limit on
       the tuning path can't hold with it.
     - The local loops keep 55 degrees or more at every corner (60 as the goal), read by
       the row local_loop_margin.
     - not built yet: the loops bench and its row are not landed (pending tuning_path_ringing, local_loops)
   * - DR46
     - moderate
     - With the bracket at vtl and vth about 16 % of targets fall in no band's inner
       window, and lock from reset reaches about 13 us.
     - The band whose vmid count is nearest the target, with its bracket and Kvco read
       at vlo and vhi as before, and DR41's count run during the band-0 start.
     - not built yet: bandsearch's nearest band is on a branch with one failing logic case, not landed (pending band_choice)
   * - DR47
     - moderate
     - A search after a loss of lock or an NDIV write resets trk to 32 with the slew RC
       engaged, so the first probe reads 1.7 % off and the counts read the slope 2 to 4
       % wrong.
     - seq engages the slew bypass at every search start and releases it by the same
       count once the counts are done.
     - not built yet
   * - DR48
     - moderate
     - The CI budget leaves out the planted faults, about 35 CPU-minutes, so CI with the
       faults, the flow and the loops bench comes to about 216 CPU-minutes.
     - Today's CI within 155 CPU-minutes (140 as the goal), with the model's held-open
       reads shortened and run on the core with its idle blocks reduced.
     - .ci/run prints the total CPU; the reductions are on a branch, not landed (pending ci_budget)
   * - DR49
     - serious
     - At ff, 125 C and 0.735 V band 0 at vhi and trk 32 ran 3.39 GHz, so N = 12 ended
       in band_fail.
     - MOS capacitors on each ring output lower the ring's range.
     - ring bench row range_low_hot_high; make span; cold_start_ff_hot_high_n12
   * - DR50
     - serious
     - The running pump pulled forced vctl through the 300 kohm string, and vctl took
       1 us to settle, so counts misread bands.
     - hold resets the pfd while frc forces, with a 2.5 kohm string.
     - make forced-counts, forced_tap_error
