Design failures
===============

Each failure met while building the loop, the logic and the model, with its cause and the
fix that went in.
They are grouped by block, and the simulator traps come last.

The figures come from the block benches (``python -m ondaq.bench_NAME`` with the
project's own corner headers, tt unless a corner is named) and from the ring and loop
benches, run on 2026-12-21 to 2026-12-23 while each block was drawn, and from the own
runs named in each entry. A figure from an
earlier sizing describes that sizing, not the committed one.

Loop
----

Pump drift before release
   In the first closed loop (behavioural oscillator and divider around the transistor
   pfd, cp, lpf and bias at tt), the divider ran from time zero while the reference was
   still held low. The PFD saw only feedback edges, so the pump drove vctl from its 0.315 V
   preset to 0.668 V before the reference started, and the loop spent 400 ns pulling back.
   The loop bench now holds the dividers in reset and the reference low until release,
   and starts both PFD flip-flops cleared.

Preset from the band probes
   The loop bench took its band and vctl preset from short ring runs that feed ibr from a
   bench source and load I and Q with 2 fF. In the whole transistor loop at tt the same
   band and preset (15, 0.307 V) ran 4.77 GHz instead of 4.5, more than the band's fine
   range, so vctl rose to 0.67 V and the divider kept slipping cycles. The bias block and
   the buffers make the loop's oscillator about 6 % faster than the probes. The loop bench
   now keeps the ring runs only for its binary search and checks the band on the whole
   core held open, with vctl stepped through vlo, vmid and vhi in one run. A first miss of
   that check scales the search's aim by the ratio seen there, and every later miss moves
   one band towards the target.

Loop bench over its time limit
   The whole loop at tt ran 459 ns with a fixed end, and did not finish within the
   105-minute bench limit while about nine simulations shared the machine (sign-off run
   begun at 04:44 on 2026-12-22). The whole transistor loop costs about 8.4 CPU-s a
   simulated nanosecond, so it cannot settle from a 200 ps step in CI at every corner.
   CI now runs the two runs that the specification allows in its place: the settling run
   with a behavioural ring and dividers fitted to the held-open core, and ten reference
   cycles on transistors started in lock. The whole loop is ``make loop-whole``.

Time step at ff
   At ff the held-open core failed its operating point, so every transistor run starts
   from ramped supplies. With ``.option cshunt=1e-17`` and a 3 ps step the held-open core
   at band 11 still stopped with "timestep too small" at 8.3 ns, on the tie cell's
   internal gate node, and gear stopped at 4.5 ns on the same node. A 2 ps step gets
   through (162 CPU-s for 11.5 ns, own runs of 2026-12-22), so the loop bench takes 2 ps
   below 0 C and 3 ps above it.

Filter preset lost through C1
   The transistor decks preset vctl with ``.ic`` and left C1's plate at zero. Through R1
   that pulls vctl down within a few nanoseconds (R1 C2 is 3.8 ns), so the ring ran fast:
   the ten-cycle run at tt started at 4.80 GHz instead of 4.5, and the pump took vctl to
   0.43 V in 40 ns (own run of the loop bench at tt, 2026-12-22). The whole-loop runs of
   the first landing started the same way. Both plates are now preset.

Reference placed from a fixed latency
   The first loop released the reference a fixed time after the dividers' reset, taken
   from a separate divider run, and the first errors came out at -29 ps at tt and -124 ps
   at ss against the 200 ps declared, because the ring's phase at release is not known
   in advance. A pilot run of the same deck now stops at ck_div's first edge, and the
   reference is placed from that edge. The ten-cycle runs then start within 0.1 ps of the
   intended error (own runs at tt and ss, 2026-12-22).

Ring start at ss
   At ss the ring reaches its frequency only about 5.4 ns after the start, 1.5 ns later
   than at tt, so the pilot read its preset frequency during the start-up (4.21 against
   4.50 GHz). Release moved from 5.5 to 7.5 ns.

Divider edge at power-up
   At ss ck_div rises with the supply ramp and falls again before release, and the cycle
   count took that edge as the start of a 12-cycle ck_div period. The count now starts at
   release.

Correction sign read on vctl
   The first ten-cycle comparison read the pump's net charge as the change of vctl at the
   end of the run, which still carried the last pulse's R1 drop. At tt it came out 0.25 mV
   the wrong way while the ring's period had moved the right way. The net charge is now
   read on C1's plate.

Settling run step
   The settling run has no ring edges to follow, so it can take longer steps than the
   transistor runs. At a 10 ps maximum step it lost the time step on a tie cell's gate at
   tt. At 8 ps it ran 300 ns in 169 CPU-s with the same first error and static phase offset
   as at 4 ps within 0.5 ps (own runs, 2026-12-22). At ff (-40 C) 8 ps lost the time step
   on the tie cell's gate 172 ns into the run, and with the static codes driven by buffers
   instead, on a buffer's internal node at 225 ns. The run takes 4 ps below 0 C, which
   locked in 212 ns at ff (533 CPU-s for 520 ns, own run of 2026-12-22).

Settling at ss
   The first settling run at ss gave no lock. Its last reference edge came at the very
   end of the run, with no ck_div edge after it, so its error was read against the
   previous ck_div edge and the settled value came out at -190 ps. Errors are now read
   only on reference edges half a cycle or more before the end. The same run showed a
   slow tail: with the pump at a fixed 50 uA, the error was still 8 ps from its final
   value 300 ns after the step, because Kvco is lower there (0.54 GHz/V over the window
   against 0.88 at tt) and the tail follows the filter zero, whose time constant is
   274 ns with R1 and C1 20 % high. icp now follows the band's Kvco as bandsearch sets it (code 31 at ss, 21
   at tt, 11 at ff), and the run is 500 ns long (own runs of the loop bench, 2026-12-22).

Time step lost in the transistor loop
   In earlier runs of the whole loop, trap with a 4 ps maximum step stopped with "timestep
   too small" at 4.4 ns, and at 2 ps it stopped at 18 ns, in a kit flip-flop of modedet or
   a trim switch. With the iteration limit raised to 50 and the committed blocks, trap and
   gear both took the band steps to code 15 at tt with a 3 ps step (own runs to 26 ns,
   2026-12-22), which the loop bench now uses.

Larger steps in the ten-cycle runs
   To cut the loop bench's CPU time we ran the ten-cycle deck of the CI run at a 4 ps and a
   4.4 ps maximum step (own runs at tt, 2026-12-22). Both stopped with "timestep too
   small" between 2.9 and 4.6 ns, on the internal gate node of the tie cell and, with
   buffers in place of the tie cells, of the code buffer. Gear at 4.4 ps stopped the same
   way. The runs stayed at 3 ps until inverters drove the codes (see Kit cells driving
   the codes).

Comparators' input RC started at zero
   The vctl comparators see vctl through 1 Mohm and 100 fF. Started at zero under uic,
   that RC drew about 30 fC from vctl over 100 ns and flipped the comparators' decisions
   (tracking block bench). The loop decks now preset it with the filter.

Pump current in the step comparison
   Compared with the model at a pump current of code times 2 uA, the difference of the
   ten-cycle runs of the CI run at ff differed by 19.8 % of the step. The pump's current
   is a voltage over a resistor of R1's type, so it scales with 1/rfac, and the loop bench
   now gives the model that current (8.0, 4.4 and 10.1 % at tt, ss and ff on the same
   runs).

Kit cells driving the codes
   The tie cells and code buffers of the loop decks have an internal gate node that lost
   the time step at larger steps, most of all at -40 C. Every code, en, rstn and the
   reference are now driven by a kit inverter from a complementary source. With that, 4,
   5 and 7 ps got through 20 ns at tt. At ff 5 ps passed the on-time run and stopped the
   late run at 11.4 ns, so the ten-cycle runs take 5 ps at tt and ss and 4 ps at ff (own
   runs of the loop bench, 2026-12-23). This cut the two runs from about 1180 to 810 CPU-s
   at tt.

Settling step held by a kit flip-flop
   The settling deck stopped at 16 ps at tt and at 6 and 8 ps at ff. Without the pfd it
   ran 520 ns at 40 ps. One DFFASRHQNx1 alone, clocked and reset through inverters, fails
   to converge at its reset edge at 40 ps under trap and gear, and passes at 20 and 10 ps.
   rshunt, cshunt, abstol, KLU and xmu changed nothing, and ngspice names the deck's first
   node rather than the flip-flop's. The settling run stays at 8 ps, 4 ps below 0 C.

Settling step with dff in the pfd
   With dff in place of the kit flip-flops, the settling run at tt lost the time step at
   the pfd's first reset at 8 ps (16.3 ns in) and at 16 ps (24.3 ns). Gear at 8 ps, a
   second hold buffer in the reset path and a dff without its NMOS keeper only moved the
   loss to later resets (48.3, 28.3 and 52.3 ns). Each loss came just after singular-matrix
   warnings at a device's internal node, at the cp's MOS capacitor on vdum at 8 and 16 ps
   and at a dff device or the bias block in the other three. The same deck with the kit
   flip-flops ran 120 ns at 8 ps, and with dff at 6 and 4 ps. At ff the settling deck lost
   the time step at 6 ps at its first reset (12.3 ns) and ran whole at 4 ps. The settling
   run now takes 6 ps, and 4 ps below 0 C (own runs, 2026-12-23). The whole tt run at 6 ps
   read lock at 104 ns and a static phase offset of -10.1 ps, where the same deck at 4 ps
   read 96 ns and -8.7 ps. At -40 C a core step of 5 ps still stops the on-time run, now
   after singular-matrix warnings at div69's kit AOI gate, so the core keeps 4 ps there.

Settling run stopped at first lock
   Stopping the settling run as soon as lock held read +2.2 ps and 32 ns at tt, against
   -4.8 ps and 104 ns over the whole run, because the error keeps a tail with the filter
   zero's time constant. A drift rule fixed the reading, but stopping and resuming the run
   lost the time step at ss at a part boundary. The run is one analysis of 125 cycles
   again (own runs, 2026-12-23).

Settling step with the codes on tie nets
   To cut the loop bench's CPU we ran the first 150 ns of the settling deck of the CI run
   begun at 00:04 on 2026-12-24 (tt) at a 12 ps step limit. With a kit driver for each
   code bit it lost the time step at 76 ns on the en driver's drain, after singular-matrix
   warnings in the cp's kit cells and at a code driver's input. With the codes on the tie
   nets it ran through at an average step of 11.6 ps, in 50 CPU-s against 84 at 6 ps, but
   its errors differed from the 6 ps run's by up to 4.5 ps during the pull-in (own runs
   begun at 03:08, 03:10 and 03:12 on 2026-12-24). The settling run keeps 6 ps, and the
   tie nets went in at that step.

Step agreement at ss after the swing reference
   On the merge of branch s8-drift (31dc071, the symmetric load amplifier and the swing
   reference) the loop bench at ss read step_err_pct 23.77 % against 20 % (own run begun at
   03:23 on 2026-12-24, commit 114881a, whose change leaves the ten-cycle decks as they
   were). The CI run begun at 00:04 on 2026-12-24 read 14.18 %. The preset moved from 0.276
   to 0.207 V, Kvco at the preset from -1.24 to -1.67 GHz/V and the loop gain from 6.06 to
   7.36 MHz, and the preset's frequency misses 4.5 GHz by -1.05 %. The difference of the
   ten-cycle runs lags the model's from the second edge on (-16.6 against -9.9 ps at the
   sixth). At tt the bench reads 18.86 % with the preset 0.96 % fast, so the on-time run's
   error walks to -159 ps over its ten cycles (run begun at 03:07).

   The preset's miss came from the bench's reads. In the run begun at 03:23 the held-open
   probe shows the ring at vmid still speeding up by about 0.35 % every 0.46 ns at 7 ns,
   and the frequency rings after each vctl step, so the three plateaus from 7.5 ns were
   read during both. vmid read 4.354 GHz where a plateau read after 10.8 ns gives 4.370, and
   the parabola through the three reads put Kvco at the preset at -1.67 GHz/V where the
   later reads give -1.34. The warm-up read the preset's frequency from 6.0 to 7.3 ns, when
   the ring was still about 1 % slow, so the -1.05 % was a misread. The on-time run of
   that bench ran at 4.495 to 4.500 GHz.

   The probe now holds vctl at vlo from the start, begins its plateaus at 9 ns, holds each
   for 1.8 ns and reads its last 0.8 ns over pairs of periods on both edges. The warm-up
   runs to 10.8 ns and reads the preset from 9 ns, and the dividers leave reset at 11 ns.
   With this bench (commit c4fbc3e, branch s9-preset, own runs begun at 04:20 at ss and
   ff, and at 04:41 at tt on 65717d2, whose change leaves the reads as they were, on
   2026-12-24) the presets miss 4.5 GHz by -0.01, -0.06 and +0.06 % at tt, ss and ff,
   and step_err_pct reads 14.95, 17.31 and 20.45 %. At ss the
   difference of the ten-cycle runs moved by at most 1.3 ps at any edge from the run begun
   at 03:23, and the model's by up to 3.3 ps, so the 23.77 % came from the model's Kvco
   and not from the transistor loop. The on-time runs now end at -1.8, -4.6 and -15.4 ps,
   where they had walked to -159, +8.8 and +82 ps. At ff the walk had hidden part of the
   lag (11.16 % in the run begun at 03:44).

   What is left is the pump's charge. Read cycle by cycle from C1's plate and vctl, the
   charge by which the late run leads the on-time run is 0.71 to 0.80 of Icp times the
   difference's error at ss, 0.59 to 0.65 at ff and 0.68 to 0.96 at tt, and 0.64 to 0.87
   in the runs begun at 03:23, 03:28 and 03:44. The share does not fall as the error
   shrinks, so it is not a fixed loss on every pulse. The sampled model with Icp scaled by
   0.76, 0.70 and 0.62 at tt, ss and ff follows the transistor difference within 3.1, 1.0
   and 3.0 % of the step. The bench gives the model the Icp of its ibcp run (the bias
   block and split alone at the preset). The runs do not show yet why the pump in the core
   delivers less, so no fix is in for that part. With the pump's 73-fin input diode as
   well, the CI run begun at 06:18 on 2026-12-24 read 16.55, 17.21 and 19.68 % at tt, ss
   and ff, so the row is met at ff by 0.3 points and the pump's charge stays open
   (pending, pump_charge_share).

Ring
----

Ring bench over its time limit
   The ring bench takes about 13 minutes a corner on a quiet machine, but in the sign-off
   run begun at 04:44 on 2026-12-22 its two band-map runs alone took 30 minutes while the
   loop benches and other runs shared the cores, and all three corners were stopped at
   the bench's 40-minute limit. The limit is now 90 minutes, which costs no wall time
   because the loop bench runs longer.

Mode boundary run with the buffers
   The boundary staircase with both buffers and modedet failed its operating point at tt
   and ff (a singular matrix at cml2cmos's trim capacitors, drain tied to source), and the
   bench went on with a run without them. The failure stays with modedet removed and with
   the ring replaced by fixed sources, and none of cshunt, rshunt, abstol, gmin, gminsteps,
   itl1 or the choice of solver cleared it at tt. The buffers and modedet now take their
   own supply, ramped from zero in the first 100 ps, and the run converges at every corner
   with modedet agreeing with the waveform on 7 of 7 steps (own ring bench runs,
   2026-12-22). A failing run now fails the bench.

Open bias outputs in the ring bench
   With one ibb mirror for each buffer, the ring bench's operating point of the bias and
   split at ff failed (NaN at every node), with the three ibb outputs of each bias
   instance left open. Loaded by the buffers' 20-fin input diodes, as in the core, it
   converges (clean-clone CI run of 2026-12-22 begun at 17:22, and an own rerun of its
   deck).

Band map step
   The band maps took 877 of the ring bench's 1423 CPU-s at tt at 8 ns a code and a 1 ps
   step. At 3 ns a code and a 2 ps step every band stays within 0.065 % of the 1 ps, 8 ns
   map at all corners, with the same modes. An exact 2 ps step lost the time step at a
   code change at tt and ff, and 1.99 ps gets through, so the map runs at 1.99 ps.

First sizing at 21 GHz
   A CML stage on ASAP7 that loads only itself takes about 3 ps, so the first ring ran
   near 21 GHz. Weak 150 nm loads, a lower current density and 46-fin pairs brought the
   top band down to about 7 GHz at tt.

No oscillation in an early ring
   One early sizing had a small-signal gain of about 0.75 a stage at vmid and did not
   start. The pairs and loads were resized before the band map was taken.

Corner spread with the fixed load on vss
   With vbl tied to vss, code 0 ran at 1.7 GHz at ss and 6.1 GHz at ff, because the
   triode load's conductance and the headroom both drop at ss. A replica bias now sets
   vbl to hold the swing, which cut the ss-to-ff spread at code 0 from 3.6x to 1.45x.

Kvco too high
   A 150 nm vctl device gave 1.3 to 1.6 GHz/V at tt. 200 nm brought it near 1 GHz/V.

Drain and source swapped in the first netlist
   The pfet symbol has its drain at the bottom pin, and the first drawing script put the
   labels the other way round. The generator now reads the pin positions from the symbol.

Wire load counted twice
   dcell loads its outputs with {cw*wmul} by the leaf rule, and ring8 added a second one
   on each phase net. The copy in ring8 was removed.

Held-open deck's operating point
   With the buffers on a delayed supply the held-open ring deck was singular at a trim
   capacitor's node, and rshunt left the transient crawling. Every held-open run now
   starts from ramped supplies with initial conditions, as the loop bench's runs do. The
   levels deck reads the bias and split levels at the end of a 12 ns transient, because
   the split's operating point fails at ff with the trk stage.

Reads at a step's edge
   A lag read looks a period past its window, into the next code's buffered edge, and
   codes near 2.5 GHz at ss got only one rising crossing in a 0.65 ns read. Reads now stop
   20 ps short of the next step, and codes below 12 read for 1 ns. A step of exactly 2 ps
   landed on plateau edges and lost the time step at -40 C, so the steps are 1.99 and
   2.99 ps.

Code 0 after a ramp at ff
   vba still leaks at 0.12 V after a supply ramp at code 0 and ff, which failed the check
   that the auxiliary tails are off. Below 0.2 V now counts as off.

Tracking trim
   The first trim released its slew RC at bgood, which rises at about 2 ns, before the
   trim nodes settled, so the tails sat near zero and the held-open core did not start.
   The RC is now shorted until about 0.7 us after bgood. Cascoded trim units had only
   6 mV across them and an 18 % ratio error, so the cascodes went and the units are
   320 nm long. With 1-fin switches the 31 to 32 step was 0.79 % against 0.53 %
   elsewhere at ss; the switches now have as many fins as their unit. The ring bench
   still reads 0.66 % for that step at tt against about 0.32 % for the others (listed).

rshunt in the ring decks
   rshunt of 100 Mohm moved the ring's frequency by 0.6 to 0.9 % with the code, through
   the trim's high-impedance nodes. The tracking bench's ring decks run without it. The
   loop decks keep it, which is harmless while a run stays under about 0.7 us, before the
   trim's RC is released.

Comparator kickback on vctl
   Fed straight from vctl, the two comparators left 0.77 to 0.98 mV peak to peak on vctl
   each reference cycle at tt, about -60 dBc at 0.91 GHz/V. An input RC of 1 Mohm and
   100 fF takes the fundamental to 1.5 to 7 uV (tracking block bench, own runs of
   2026-12-22).

Replica sampled at one instant
   In the ring bench's levels run the split's vbl has no ring on it and rings at about
   12 GHz (49 mV peak to peak at tt, 85 mV at ff on the former split). The bench read it
   at one instant, so the load resistance and both boundary shares depended on where that
   instant fell, and a change of step moved vbl from 0.222 to 0.239 V at ff against a mean
   of 0.263 V. The bench now averages vbl over the last nanosecond. With the average, the
   fixed-bias staircase at ff runs at 10.6 to 11.2 GHz past the top code's share, and
   modedet reads slow on 3 of 7 steps there while the lags say fast (listed).

Shorter band maps
   Band maps with 0.25 and 0.2 ns settles and 0.5 and 0.8 ns reads (86 ns instead of
   108) moved the overlap at tt from 15.10 to 13.43 % and the lowest Kvco by 6 %, since a
   0.1 % frequency error moves the overlap by about 3 points. The maps keep their dwell.

Ring noise, overlap and range
   The ring's noise set the jitter at 5.53 ps at ss, its fine range covered 0.78 of a band
   step at ss, code 0 ran 3.14 GHz at ff and trk covered only -9.2 to +7.7 % at ss (CI run
   begun at 00:11 on 2026-12-23). Own runs of 2026-12-23 went through six sizings. The
   stage doubled with 28-fin loads gave 38 % overlap at ss, but vbl then slewed for 9 ns
   and the model bench failed, so the replica amplifier was made faster. An 8-fin
   amplifier pinned vbl near 0 V at ss, where trk then covered -8.6 to +6.5 %. Loads at
   100 nm gave trk of +-10.5 % at ss but 4.99 ps of jitter. With loads and replica at
   150 nm and 1.5 times the fins the replica loop oscillated from 0.078 to 0.27 V with no
   ring on vbl, and 100 fF on vbl (scaled by cfac) fixed it. That last sizing is the one
   committed: code 0 at vhi runs 2.31, 2.26 and 2.30 GHz, the overlap is 173, 47 and
   474 %, trk covers -13.2/+14.2, -11.96/+12.12 and -13.1/+14.1 %, and the jitter
   estimate at ss is 4.38 ps. Kvco over the covering bands is now 1.71 to 1.99 GHz/V at
   tt, 0.79 to 1.00 at ss and 3.84 to 3.98 at ff, above the plan's window, because the
   fine device's gate is referred to the rails while vbl moves with the corner (listed).

Settling wait after a vctl step
   A fixed wait of six time constants (565 ps) after each vctl step made the tt map 172 ns
   long and cost 1068 CPU-s (ring bench run begun at 18:41 on 2026-12-23, branch
   s6-ringcpu). The map now waits until the settling left over a read is within 1 % of the
   step on average, which gives 0.25 ns at tt and ff and 0.41 ns at ss.

Ring map at ss past the run's time-out
   With the V-to-I in split, the tuning path's pole at ss is 114 MHz, so the map waits
   6.4 ns after every vctl step, and the interleaved map, which moves vctl between the
   three taps at every code, ran 749 ns at ss. Its run had not finished after the 60
   minutes that a simulation may take, under a load of about 10 on 8 cores (ring bench
   at ss, own run begun at 22:26 on 2026-12-23). The map now takes whichever schedule
   ends first: the interleaved one, or passes at a fixed vctl (every code up at vlo, down
   at vmid, up at vhi, then the dwell codes at vth and vtl), which wait for vctl only five
   times. At ss the map is 176 ns and 652 CPU-s, the bench 1774 CPU-s, and every ring row
   but kvco_linearity is met (run begun at 23:32). At tt and ff the interleaved map is
   still the shorter one.

Current-mode fine tuning, first cut
   A first cut of the V-to-I (a PMOS on vctl with a 30 kohm source resistor, mirrored 25
   times into a summing diode at about 0.5 mA, a copy at 0.45 of vdd subtracted so that
   the fine current is near zero at vmid, a 100 kohm and 10 pF slew RC) with the fine
   devices taken out of dcell held the local Kvco within 1.03 to 1.12 times over vtl to
   vth at ss and 1.01 to 1.06 at ff, with the path's pole at 561 MHz at ss and 3.3 GHz
   at ff, and kept 32 fast codes at both corners. Its ring bench runs failed in the drift
   row at both corners (own runs begun at 13:17 and 13:28 on 2026-12-23). At ff the hot
   end ran about 16 % faster than the cold end at a fixed code, so the hot band for
   3.0 GHz fell at the edge of the cold map, and at ss band 25 lost the fast mode at
   trk 0 at the cold end. The runs do not show where the temperature coefficient comes
   from, and only the summing node carried 0.5 mA (the replica, its amplifier and the band
   mirrors still carry 30 to 60 uA unfiltered). The cut was not taken into the design.

Slew capacitor on the trim line
   With the 10 pF slew capacitor on ibs and the trim's own 20 uA diode behind it, the
   held-open core at band 15 was still settling 20 ns after the start (own runs begun at
   18:47 on 2026-12-23, branch s6-tune), so the ring bench's levels, read at 12 ns, and its
   first map codes would have read a split that had not arrived. A 440 uA copy of the trim
   line (nt) ahead of the RC and 64-fin bypass switches still left about 15 ns at ss,
   because 440 uA slews 10 pF by only 44 mV a nanosecond (runs begun at 18:50). The
   capacitor now sits on its own node (ibc), charges through R2 while the bypass drives
   ibs, and is switched onto ibs when late rises, 10 us after bgood. The split then
   settles within 2 ns at ss (run begun at 19:07).

Follower headroom of the V-to-I
   With 64-fin output devices in the flipped follower, vd sat near 0.32 V at ss and left
   the follower 83 mV at vtl, and the local Kvco over vtl to vth at band 15 rose from
   0.95 to 1.08 GHz/V, 1.14 times (run begun at 18:58). Output devices of 192 fins put vd
   70 mV lower, and the same point reads 1.07 times (run begun at 19:07).

Slow codes at ss with 70-fin tail diodes
   With vbm and vba diodes of 70 fins each tail carried 16/70 of its line, and at ss code 0
   ran 1.89 to 2.07 GHz and code 12 at vhi 2.88 GHz (ring bench at ss, run begun at 19:07
   on 2026-12-23, branch s6-tune). The map's reads, 1 ns below code 12 and 0.65 ns above,
   then held a single rising edge in five windows and the bench stopped with a band that
   had no frequency. Diodes of 56 fins give the tails 2/7 of their lines, and code 0 at ss
   runs 2.16 to 2.28 GHz with every window read (run begun at 19:25).

Swing reference on the 440 uA trim copy (open)
   With the swing reference taken from the 440 uA trim copy (pt, 176 fins at 20 nm), trk
   reaches only -5.1/+4.1 % at ss, -8.2/+8.0 % at tt and -8.8/+9.1 % at ff, and the drift
   margin is -3.6 % at ss, +1.7 % at tt and -3.5 % at ff (ring bench runs begun at 19:25 on
   2026-12-23, commit 0843a99). At ff the hot end runs 21 % faster than the cold end at
   code 0 and 4 % slower at code 16. Because pt follows trk, a higher trk also widens the
   swing and cancels part of its own step.

   A swing reference of its own (a 176-fin diode on a 440 uA mirror of the untrimmed ibr,
   branch s7-drift, commit 02d7cc1) gave trk -10.5/+11.4 % at ff and -10.6/+11.9 % at ss
   at the cold end, but only about -7/+6.5 % at the hot end, and moved the ff drift margin
   from -3.41 to -1.57 % (ring bench at ff, runs begun at 23:29 and 23:04 on 2026-12-23).
   It was not taken into the design: the loop bench's step error at tt rose from 18.50 to
   20.37 %, over the step_agreement row (runs begun at 23:15 and 22:43), and the ring
   bench's probe at ss fitted the tuning pole at 75 MHz against 114 MHz before (runs begun
   at 23:11 and 23:13). Own held-open runs at ff and trk 32 on that branch (begun at 22:24
   to 22:35) show where the hot end's speed at the low codes comes from:

   * The ring's current at code 0 is 1.25 mA cold and 1.62 mA hot (+29 %). About 6 points
     come from the fine current (78 uA cold, 111 uA hot at vmid), because the V-to-I's
     follower sits in weak inversion and its Vsg falls from 0.237 to 0.135 V. The rest
     reaches the tails from ibr through the trim and the mirrors.
   * At code 0 the ring swings fully and follows the current and the swing, and the swing
     reference falls with temperature as a diode does (0.326 to 0.292 V in the ring). The
     hot end runs 22 % faster at code 0, 12 % at code 4 and 5 % at code 8.
   * At code 16 the swing is not complete and the ring's own slowdown at 125 C wins, so
     the hot end runs 3 % slower.
   * At the hot end the replica amplifier runs out of headroom (its tail node at 57 to
     91 mV, rep 18 to 39 mV below the reference against 3 to 4 mV cold), which is why trk
     reaches only about 7 % there.

   The step error that kept b875abd out is not a change in the transistor loop. The two
   loop bench runs (begun at 23:15 and 22:43) give the same ten-cycle difference within
   0.56 ps at every reference edge, with changes of both signs. The model's response moved
   the fast way by 0.11 to 0.36 ps at every edge after the first. The model takes Kvco at
   the preset from a parabola through the held-open core at vlo, vmid and vhi, and with ps
   the vlo point rose 0.19 % against 0.07 and 0.10 % for the other two, so the local Kvco
   went from -2.269 to -2.329 GHz/V (2.7 %) while the window's slope moved 0.9 %. At edge 5
   the model's 0.36 ps and 0.50 ps of scatter in the transistor runs add up, and the gap
   there rose from 17.5 to 20.4 % of the step. On both trees the transistor loop takes the
   step back more slowly than the model from edge 3 on (gaps of 14.4 to 18.5 % at edges 3
   to 8 on the tree before it), and that common gap leaves the step_agreement row less than
   2 points of room.

   Third attempt (branch s8-drift, commit 208c82d). Decks of bias and split alone, 14 ns
   from ramped supplies (own runs begun between 00:08 and 00:36 on 2026-12-24), read the
   levels that the ring sees, since the ring only loads vbm, vba and vbl with gates. The
   440 uA swing mirror carries 448 uA at -40 C and 710 uA at 125 C at ff (357 to 561 uA at
   tt, 296 to 458 uA at ss), so ibr rises about 58 % over the range. At the hot end the
   replica amplifier is held by vbl, not by its tail. With the pair's drain on vbl, vbl
   can't fall much below ps less the pair's threshold, about 0.15 V at 125 C, where the
   loads need 0.11 to 0.15 V. With the flat reference below, the error at ff, 125 C,
   code 16 and trk 32 was 22.5 mV, and a pair of twice the fins at 40 or 20 nm, with or
   without a 200-fin tail at 160 nm, left it at 23.0 to 36.6 mV. The
   amplifier now mirrors both halves to vbl, the rep half through a PMOS mirror and the ps
   half through a PMOS and an NMOS mirror (N106 to N109), so vbl can reach about 0.1 V. With
   96-fin pair and pull-down devices the error at 125 C is 1.5 to 7.7 mV in the short ring
   decks below, and 2.3 mV or less cold.

   The swing reference was tried three ways in short held-open decks of the ring (bias,
   split, ring, buffers and modedet from ramped supplies, each code held 1.5 ns and read
   over its last nanosecond, own runs begun between 00:13 and 00:39). Each band is chosen
   at vmid and trk 32 at the near end of the ranges and reached at the far end with trk 0
   at vhi and trk 63 at vlo, as in the ring bench's drift row. The same deck on b875abd
   gives -1.57 % at ff, as the bench did. Figures are drift margins in %.

   .. list-table::
      :header-rows: 1
      :widths: 34 11 11 11 11 11 11

      * - swing reference (its voltage at ff, -40 to 125 C)
        - ff 3.0
        - ff 4.5
        - tt 3.0
        - tt 4.5
        - ss 3.0
        - ss 4.5
      * - b875abd, 176-fin diode (0.326 to 0.292 V)
        - -1.57
        - +9.15
        - +5.73
        - +3.35
        -
        -
      * - 88 fins and 1.4 kohm across it (0.313 to 0.308 V)
        - -1.32
        - +8.42
        - +5.86
        - +7.15
        -
        -
      * - 44 fins and 1.2 kohm (0.325 to 0.350 V)
        - +4.29
        - +3.90
        - +8.50
        - -1.00
        -
        -
      * - 56 fins and 1.2 kohm, committed (0.317 to 0.333 V)
        - +2.05
        - +3.65
        - +9.74
        - +2.39
        - +13.26
        - +6.51

   The rows after the first carry the new amplifier. How much faster the hot end runs
   depends on the code far more than on the reference. At ff and trk 32 it runs 13.8, 11.5
   and 9.4 % faster than the cold end at codes 2, 3 and 4 and 0.6 to 1.9 % slower at codes
   11 to 13 with the flat reference, and 10.1 to 5.0 % faster and 6.1 to 7.5 % slower with
   the rising one. A reference's temperature coefficient moves every code alike, so it
   trades the band for 3.0 GHz at ff against the band for 4.5 GHz at tt, whose hot end is
   the slow one. The committed reference rises about 5 % at ff and splits the two margins.

   Bench runs of commit 208c82d:

   * Ring bench at ff (begun at 00:41): drift margin +2.07 % (band 3 for 3.0 GHz +2.07 %,
     band 12 for 4.5 GHz +7.52 %), kvco_linearity 1.21 (code 7), tuning pole 2188 MHz,
     32 fast codes, 2.42 to 9.44 GHz, overlap 159.6 %, stage delay 6.62 ps, mode boundary
     error 4.77 %, 4 of 4 ramps fast, 1707 CPU-s.
   * Ring bench at ss (begun at 01:03, one simulation at a time beside the loop bench):
     drift margin +6.50 % (band 10 for 3.0 GHz +13.10 %, band 22 for 4.5 GHz +6.50 %),
     tuning pole 128 MHz (114 MHz on main), 32 fast codes, 2.09 to 5.97 GHz, overlap
     41.7 %, stage delay 10.48 ps, mode boundary error 3.51 %, 4 of 4 ramps fast, 1602
     CPU-s. kvco_linearity reads 1.24 (code 16) against 1.16 (code 15) on main (run begun
     at 23:32 on 2026-12-23), so this row is worse at ss. Both runs read 1.00 to 1.06 at
     most codes of the covering set and a few codes in its middle well above that (main
     1.10 at code 12 and 1.16 at code 15, this tree 1.16, 1.17 and 1.24 at codes 14 to 16).
     Held-open short decks at ss with vctl held at vtl, vmid and vth from the start and
     read 12 to 13 ns in (own runs begun at 01:37) give 1.018 at code 15 and 1.022 at code
     16, which points to the map's reads after its vctl steps rather than the ring's own
     curve.
   * Loop bench at tt (begun at 01:03): step error 18.86 % (edge 6), lock in 204 ns,
     static phase offset -6.54 ps, no count error, correction in the right direction,
     4.45 mW, 1222 CPU-s. It chose band 16 (band 15 on b875abd), with Kvco -2.047 GHz/V at
     the preset and a loop gain of 7.42 MHz. The preset ran 0.96 % above 4.5 GHz (-0.17 %
     on b875abd), and the on-time run's error drifted to -159 ps over its ten cycles. The
     spur reads -37.6 dBc against -44.3 on b875abd. The held-open core's periods through
     its 1.2 ns plateaus at band 15 move alike on both trees, so the runs do not show yet
     why the preset misses by more than before.
   * Ring bench at tt (begun at 01:25, one simulation at a time): drift margin +2.54 %
     (band 6 for 3.0 GHz +9.77 %, band 15 for 4.5 GHz +2.54 %), trk -9.83/+10.29 %, largest
     trk step 0.54 % (31 to 32), tuning pole 1531 MHz, 32 fast codes, 2.26 to 7.58 GHz,
     overlap 128.6 %, stage delay 8.25 ps, mode boundary error 4.71 %, 4 of 4 ramps fast,
     1744 CPU-s. kvco_linearity reads 1.56 (code 12, with 1.31 to 1.37 at codes 10, 11
     and 13 and 1.05 to 1.11 elsewhere). Held-open short decks at tt with vctl held from the
     start (own runs begun at 01:58) give 1.000 at code 10 and 1.001 at code 12, so here too
     the figure comes from the map's reads, which wait 0.29 ns after each vctl step. No
     earlier tt ring bench of this row on the current-mode tuning is on record to compare.

   The drift row now holds at all three corners in own bench runs, by 2.07 % at ff, 6.50 %
   at ss and 2.54 % at tt. What stays open on this branch is kvco_linearity (1.21 at ff,
   1.24 at ss and 1.56 at tt in the benches, where the codes checked with vctl held read
   1.00 to 1.02), the step_agreement row's common gap of about 18 %, and the 0.96 % preset
   miss at tt.

kvco_linearity read inside the tuning path's ringing
   The interleaved map read kvco_linearity 1.56 at tt (band 12), 1.24 at ss and 1.21 at
   ff (ring bench runs begun at 01:25, 01:03 and 00:41 on 2026-12-24, branch s8-drift),
   where decks with vctl held from the start read 1.00 to 1.02. Its reads of band 12 at
   tt were 3.9213, 3.8450 and 3.7259 GHz at vtl, vmid and vth, and the half-period samples
   through them swing by up to 2 % after every vctl step. The probe of the same run shows
   the cause: after its 20 mV step the frequency overshoots by about half the step and
   rings at 2.4 GHz, decaying in 0.71 ns (3.3 GHz and 1.26 ns at ff, 1.65 GHz and 0.37 ns
   at ss, where a slower part follows that a single pole of 1.24 ns fits). The single-pole
   fit took the path at tt and ff for a fast one (1531 and 2188 MHz), and the 0.25 to
   0.29 ns that the map waited after each vctl step left every read inside the first
   swings.

   The map now reads in passes at a fixed vctl at every corner. The probe fits a damped
   ringing next to the single pole, and each vctl step waits until both leave less than
   0.3 % of the step (4.2 ns at tt, 7.5 ns at ff). A band code step rings as well, and
   more the heavier the flipped bit. With the vctl waits alone, 16 to 15 left 1 % swings
   through the reads of band 15 and the tt map read 1.148 there and 1.02 to 1.07 elsewhere
   (own ring bench run at tt begun at 03:15). The inner reads of the dwell codes now wait
   as long after a step that flips bit 2 or above, and the vtl, vmid and vth passes all
   step the code down. Short decks of bands 13 to 17 at tt and 5 to 9 at ff with those
   waits then read 1.009 to 1.018 and 1.017 to 1.032, against 1.000 to 1.001 for band 15
   and 1.000 to 1.007 for band 7 held from the start (own runs begun at 03:33 and 03:38).
   Each pass read a little higher than the held decks, and the later the pass the more
   (band 7 at ff by 0.4, 1.2 and 1.9 MHz at vmid, vth and vtl, read in that order), which
   is the held-open core's slow drift. The vmid pass now lies between the vtl and vth
   passes, so that a steady drift moves both half-windows alike.

   Ring bench runs of commit 3a28fbd with ``RING_TRK_SWEEP=1``, one simulation at a
   time on a shared machine (tt and ff begun at 03:47, ss at 04:32 on 2026-12-24,
   branch s9-ring):

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - figure
        - tt
        - ss
        - ff
      * - kvco_linearity (worst code)
        - 1.017 (14)
        - 1.140 (12)
        - 1.008 (6)
      * - drift_margin_pct
        - +2.54
        - +6.50
        - +2.07
      * - vi_pole_mhz, ringing (MHz, ps)
        - 1531, 2400 and 706
        - 128, 1650 and 375
        - 2188, 3300 and 1256
      * - f_low_ghz to f_high_ghz
        - 2.265 to 7.596
        - 2.093 to 5.966
        - 2.454 to 9.515
      * - overlap_min_pct
        - 150.7
        - 84.5
        - 175.3
      * - stage_delay_ps
        - 8.23
        - 10.48
        - 6.57
      * - fast codes, ramps in the fast mode, modedet misses
        - 32, 4, 0
        - 32, 4, 0
        - 32, 4, 0
      * - mode_boundary_err_pct
        - 4.71
        - 3.51
        - 4.77
      * - bench_cpu_s (map)
        - 2599 (1060)
        - 2055 (966)
        - 2898 (1328)

   At tt and ff every covering band reads 1.000 to 1.017, as the held decks do. At ss
   band 12 reads 1.140 and the others 1.007 to 1.034, where decks held from the start read
   band 12 at 1.016 to 1.018 and band 16 at 1.018 to 1.020 (own runs begun at 04:53 and
   04:45). At ss every code step leaves a slow part besides the ringing, the one that the
   probe's single pole fits at 1.24 ns. Band 12's reads at vtl, vmid and vth still rise by
   about 3 MHz through their 0.65 ns, and they lie 1.5 MHz below, 2.0 MHz above and
   0.2 MHz below the held reads. The map's 0.35 ns code settle does not cover that part,
   and codes below 12 read for 1 ns, which hides it better. A wait for the slow part after
   every inner read at ss is not in this tree (attempt 2).

   The honest reads cost time. The map is 219, 212 and 254 ns long at tt, ss and ff
   (about 146 ns before at tt), and the drift row's map at tt takes the same passes and
   waits. The ramps at ss now take 6 ps. They end in the fast mode with modedet low, at
   2.147, 2.148, 5.792 and 5.792 GHz against 2.152, 2.152, 5.805 and 5.805 GHz at 2.99 ps
   in the run begun at 01:03, with half the time points. The bench CPU rose from 1744,
   1602 and 1707 CPU-s (runs of branch s8-drift, two simulations at a time) to the figures
   above, which also carry the trk sweep at ss and ff and a heavier load on the machine.

Mode boundary
-------------

Cubic fit over a fixed range
   A least-squares cubic over a fixed input range moved the predicted boundary between
   0.67 and 0.97 of the share with the choice of range alone. The cubic is now fitted to
   match the pair's describing function at the fast mode's own amplitude, found by
   iterating the amplitude equation to a fixed point.

Large kicks pick the mode
   A kick near the full tail current flipped the ring into the slow mode at a share of
   0.55, against 0.82 with small kicks, because both modes can be stable at once. The
   boundary run kicks each step with 5 % of the tail reference, shaped like the slow mode.

Quadrature sampler blind to a slow mode
   A slow mode in which Q lags I (stage 2 at -67.5 degrees) also reads 0 at modedet. The
   ring bench classifies by the I-to-Q lag and the stage 2 lag together, and modedet now
   samples stage 3 as well.

Steering mirrors sized for the former split
   The modes bench's boundary run steers I_tot between the two tails through transistor
   mirrors that were drawn with 16 fins when I_tot was a tenth of today's. With the 0.5 mA
   split they carried 78 uA of a 494 uA reference at tt, the ring did not oscillate at the
   top code's share, and at ss the share did not rise with the steering gate (modes bench
   runs begun at 22:24 on 2026-12-23). The mirrors now take 16 fins for every 40 uA of
   I_tot, carry 440 of 494 uA at tt and 380 of 453 uA at ss at the top code's share, and
   the ring leaves the fast mode at a share of 0.817 at tt and 0.811 at ss (own runs begun
   at 22:28).

pfd, cp and lpf
---------------

Dummy-switch charge
   The dn driver opened the dummy switch before closing the vctl switch, which dumped
   stored charge into vctl and gave 17 ps of static offset. The drivers were reordered so
   that dnb leads dn, which leaves 1.1 ps.

Replica loop oscillation at ff
   The replica loop that matches the source to the sink current oscillated at ff, since
   pbias and the replica node were both high-impedance poles. pbias is now a 10 uA diode
   trimmed by the amplifier's output current, with a MOS capacitor on the replica node.
   It settles in 2 ns.

Replica switch density
   The replica switches ran at another current per fin than the main ones, which gave 4.0 %
   up/dn mismatch at ss and vlo. With 15 and 3 fins the mismatch is 2.3 %.

Dummy node sag
   A 20 uA follower let the dummy node fall 0.17 V during a 100 ps pulse. The follower now
   carries 60 uA, with a 400-fin MOS capacitor on the node.

Force switch droop
   8-fin force switches let vctl droop 56 mV with 50 uA sunk. 32 fins leave 15 mV.

Matching amplifier out of headroom in the self-biased pump
   With the self-biased pump every leg runs at 0.16 uA a fin (a 5-fin unit of 5/64 of
   ibcp), so the pbias diode sits near 0.45 V at ss. The amplifier's vctl-side input device
   still fed pbias, and with vctl at vlo its source sat only about 0.1 V above pbias. The
   matching loop lost its gain and the up/dn mismatch rose to 7.5 % at ss (pump bench at ss,
   begun at 18:21 on 2026-12-23). Moving the output switches from 15 to 16 fins, to match
   the replica's density, changed nothing (7.6 %). Only the diode side's copy now reaches
   pbias, the vctl side's drain goes to vss, and the base sink on pbias is halved to 5 uA.
   This leaves 1.5 % at ss (run begun at 18:43).

Pump ratio with a 64-fin reference
   With the ibcp diode at 64 fins, Icp ran 3 to 4 % above 5 (48 + code)/64 of the ibcp it
   got at tt and up to 6 % at ss, because the legs' drains sit 0.1 V or more above the diode
   (pump bench at tt, begun at 18:38 on 2026-12-23). With 67 fins it runs 2 to 3 % below at
   tt and ff and within -3.2 to +1.5 % at ss (runs begun at 18:42 and 18:43).

Pump operating point after the reference change
   With the 67-fin reference the held decks' operating point failed at tt and ff (singular
   matrix at the code inverters and the pump's gate switches). A nodeset on ibcp, pbias and
   ptail gets it. At ff the sweep of ibcp also failed at its lowest point when it started
   there, so it now sweeps down from 125 %.

bias and modedet
----------------

Start-up kick at ff
   ibr read 28 uA at ff because the start-up node sat at 0.25 V and the kick device added
   current to the mirror diode. A 16-fin pull-down on that node and a weaker 320 nm pull-up
   fixed it.

Triode-MOS resistor
   A triode MOS as the beta multiplier's resistor spread ibr by -18 % and +39 % over the
   corners. An ideal resistor scaled by rfac gives about 4 %.

bgood delay capacitor
   A MOS capacitor with its drain, source and bulk on vss made the operating point fail at
   tt and ff. It was removed.

Bias
----

Supply detector for bgood (open)
   bgood rises with the supply, at 50 % of vdd on a 100 ns ramp with ibr still 77 % short
   (bias bench at tt, 2026-12-22). A detector was drawn for it: a 1.7 uA mirror from vbp
   against an NMOS whose gate sits on vhi with 40 k of R0's type in its source, which
   tripped at 0.58 to 0.62 V over nine process, temperature and rfac cases, and a 25 fF
   delay of about 5 ns after both it and the start-up sense were good. On ramps it held
   bgood until 92 % of vdd at tt, but the bias block's DC operating point no longer
   converged at a fixed 0.7 V (gmin, source stepping and the transient operating point
   all failed), which stops the ring bench's levels run. Neither klu, rshunt, other
   sizes, a PMOS-sensing version nor a latch cured it, so the detector was left out and
   the item stays on the pending list.

bgood under mismatch
   bgood compared 1 uA mirrored from vbq with 0.5 uA from vbn on 2-fin and 1-fin devices.
   Under the rbuf bench's mismatch seeds 1 and 2 it never rose at tt, ss and ff (seed 7
   too at ss), so vba was never released (own runs of 2026-12-23, bias block alone with
   the rbuf bench's seeds 1 to 8). The comparison is now 8 against 2 uA on 16-fin and
   4-fin devices, and bgood rose on every seed of 1 to 8 at the three corners. It now
   rises 0.60 ns after en at tt, 1.8 ns before ibr is within 2 %, where it rose 1.63 ns
   after en before (bias bench at tt, 2026-12-23), which leaves the supply detector's
   item open.

Bias mirrors with long devices
   Our first resizing of the bias block for mismatch (N6 at 480 nm, outputs of 32 fins)
   stretched ibr's settling from 2.4 to 11.2 ns at tt, past the 6.5 ns at which the
   held-open benches start to read. Doubling the branch current to 10 uA with 320 nm
   mirrors brought it back to 4.7 to 5.2 ns (bias bench run begun at 18:54 on 2026-12-23,
   branch s6-modes). With the first resizing the bias bench at ff also lost the time step
   at the en buffer's gate, which cshunt in the bench's options cured (run begun at 18:46).

Dividers
--------

Ripple counter on the core's dff
   A ripple counter of 14 of the core's own dff on ck_half counted 292 for 100 edges at ss
   (own run begun at 19:22 on 2026-12-23, branch s6-count). A stage that has just gone to 1
   keeps its clock, the qb of the stage below, high, and the dff then holds its input node
   low on charge alone. At 125 C that node leaked up and the stage fell about 6.2 ns later,
   which clocked the next stage. The same counter with the kit's static flip-flops in
   stages 1 to 13 counted exactly at ss and at ff's top rate (runs begun at 19:33 and
   19:54), but it brings their parasitic networks back into the core. Every flop of
   hcount is now sdff, a static master-slave flip-flop of our own with clocked feedback,
   so no node is left on charge at either level of its clock.

Counter gate at power-up
   The first tt run of hcount on sdff opened the gate three times for two windows (own
   run begun at 22:39 on 2026-12-23, branch s7-sdff), although both counts were exact.
   count_rstn was high from power-up, and the sdff of the gate came up at 1 with the
   supply, so the ramp counted as an opening. The logic holds count_rstn low from its
   reset until the first count, and the counter bench now does the same.

Counter in the core without the comparators' clock buffer
   The first run of hcount in the whole core stopped before its first time point on an
   unknown subcircuit, the kit BUFx2 that clocks the vctl comparators (make count-core at
   tt, begun at 03:08 on 2026-12-24, branch s9-count). Only core.spice places that cell,
   not any leaf, so a bench that includes the core must ask for it with the kit cells it
   needs, as the loop bench does. The core check now asks for it.

Counter missing from the sign-off cell lists
   The CI run begun at 05:30 on 2026-12-24 (commit 7fc91f3) stopped the loop and model
   benches at every corner before their first time point, on "unknown subckt hcount". The
   benches had run by their own route, which includes every leaf in build, but sign-off
   builds each bench's cells from its cell list in the sign-off configuration, and those
   lists did not name sdff, hcount and the counter's kit cells (INVx2, NAND2xp5). The loop
   and model benches now name them. The ring, rbuf and modes benches hold the counter only
   in the reduced core or not at all, and ran.

div2 floating at DC
   With ck low, node x of the TSPC stage had no operating point. A weak keeper on x and a
   reset PMOS that sets x high fixed it, and made the reset asynchronous.

div69 stuck states
   At ratios of 6, 8 and 9 the shift-register counter can sit in states outside its
   counting cycle (all 32 states stepped through the logic). rstn must be pulsed once
   after power-up. Changing msel while running keeps a valid state.

div69 on dff divided by 2 at msel 0
   The first div69 on dff took every stage's qb as the kit flip-flops' QN had been taken,
   with all five stages cleared by rstn. It divided by 2 at msel 0 and by 7, 8 and 9 at the
   others (divider bench at ff, 2026-12-23). The kit cells had set stages 2 and 4 and
   cleared the rest, whereas a cleared dff in those places starts the three-stage Johnson
   ring of msel 0 in its two-state loop (000 and 111). Stages 2 to 5 now take d from q of
   the stage before and drive the taps from q, so every stage reset to 0 is a state of the
   counting cycle, and the two tap inverters go.

Output path
-----------

XOR pin order in the skew sensor
   Comparing XOR(A = Ib, B = Q) with XOR(A = I, B = Q) left the gate's A-versus-B arc gap
   in the reading (-7.0 mV, about -0.9 degrees at tt). Putting the leading clock on pin A
   in both gates, XOR(A = I, B = Q) against XOR(A = Q, B = Ib), reads 0.006 mV, and is
   logically the same XOR(Ib, Q).

Uneven clock loading
   Uneven pin loading on the four clocks moved their edges by about 3 ps. Two dummy XORs
   now give every clock one A pin and one B pin.

cml2cmos skew trim
   A larger skew-trim capacitor moved both outputs to 54 % duty with 9 ps of skew, because
   the two single-ended stages distort both polarities alike. A cross-coupled 1-fin
   inverter pair between the first driver stages brought tt back to 50.0 % and 0.1 ps.

Model
-----

Quadratic tuning fit
   Released from vmid with a 1.75 ns phase error, the sampled loop pushed vctl past the
   fitted parabola's vertex (0.47 V at tt), where Kvco changes sign, and vctl ran away.
   The curve now carries on with its end slopes outside the window, and the pump stops
   at 0 V and vdd.

Noise units
   ngspice writes .noise densities in A/sqrt(Hz), and reading them as A^2/Hz gave
   L(1 MHz) of +40 dBc/Hz. The bench now squares them. The pump's .noise operating point
   failed at -40 C until the deck took rshunt of 1e12 and abstol of 1e-10 without KLU.

Dividers in every core run
   Short core runs at the far bands left no ck_div edge after the dividers' release, and
   the bench stopped. The dividers now run only in the first core run.

Dropped ck_div edges
   SampledLoop dropped ck_div edges that fell between two cycles' windows (208 counted of
   210). The count now carries over, and a regula falsi search for the crossing time
   replaced bisection, which had made the lock time take 32 s to compute.

icp rule against the tracking window
   The model judged the bandwidth at the lock point, which at N = 15 and tt lay at
   0.372 V, outside vtl to vth, where tracking would not leave it. Since vmid is the middle
   of both windows, the vlo-to-vhi secant equals the curve's slope at vmid, and the old
   rule constant put the loop at 8.6 MHz there. The rule is now a count product of 512
   over the spread of the two 512-cycle counts, shared by bandsearch, the model and both
   benches, and the bandwidth and peaking are the worst over nine slopes across vtl to vth
   (own runs of the model bench, 2026-12-23).

Divider lag aliased
   At ss the ck_div lag of 245 ps is longer than the top band's period, and the five-tap
   run read 18.7 ps. The lag is now unwrapped over bands of different periods.

Turning tuning curve hidden
   Taking the magnitude of Kvco hid band 7 at ss, whose slope turned positive near vlo
   (2.9 MHz was printed). A slope of the wrong sign now counts as an open loop, with
   unbounded peaking.

icp clipped at the search
   Clipping the searched icp at 31 lost the code that icp following trk needs. The search
   runs to 63 and track clips the code it gives the pump.

Jitter deck with ideal bias lines
   The model bench's jitter deck held vbm, vba and vbl on ideal sources and gave 3.88 ps
   at ss (CI run begun at 05:20 on 2026-12-23), which made the jitter row look met. With
   bias and split as drawn on those lines, the same bench gives 19.52 ps at ss (own run
   begun at 14:02 on 2026-12-23): the trk slew RC (20 Mohm with 50 fF) 13.73 ps, the
   replica 9.65 ps and the unfiltered mirrors 9.19 ps, each alone over the row. The deck
   now keeps every bias line as transistors and prints each source's share. The circuit
   fix is a slew RC of 10 pF or more with 100 kohm or less and a shared path at 0.5 mA or
   filtered, which is not built yet, so the row stays open.

Short reads in the model bench
   To save CPU the ring map went to 2 ns a code and the held-open core's plateaus to
   0.75 ns with a 0.5 ns read (own run of the model bench at ss begun at 18:27 on
   2026-12-23). The map reads the last 1.5 ns of a code but no earlier than 1.5 ns in, so
   2 ns left 0.5 ns, which held no full period below 2.8 GHz. Codes 0 to 8 read nothing,
   the interpolation held code 12's 3.08 GHz down to code 0, and the aim for N = 12 fell on
   code 0 (2.3 GHz). A 0.5 ns read is also 1.5 periods at 3.0 GHz, and the first plateau
   found no full period. The map is back at 2.5 ns a code (every fourth code) and the
   plateaus at 0.9 ns with a 0.6 ns read.

Plateaus read before the tuning path settled
   The held-open core's plateaus were read from 0.3 ns after each vctl step. A vctl step
   held for 1.5 ns showed that today's tuning path settles through a pole at 0.6 GHz at ss
   and 0.8 GHz at tt (tau of 269 and 199 ps, own runs of the model bench begun at 18:48 and
   19:00 on 2026-12-23), so a third of each step was still to come when the read began and
   the plain reads were off by up to 1 %, most at vlo. The plateaus are now read through
   that pole. At ss the settled read at vlo agrees with the end of the 1.5 ns hold within
   0.01 %, at tt within 0.54 %, where the path is not a single pole.

Plateaus read through one pole (bandwidth, fourth attempt)
   The bench fits a cubic through the held-open core's five reads of each band and takes
   the loop's slopes from it. The plateaus were 0.9 ns long, the first began 5.8 ns into
   the run, and each was read as the frequency that a fit through the tuning pole settles
   to, with the edges of the 0.3 ns before its step in the fit. In an own run of the bench
   at ss on commit 31dc071 (begun at 03:07 on 2026-12-24) N = 18's band 21 read 4.622,
   4.423, 4.343, 4.276 and 4.199 GHz at vlo, vtl, vmid, vth and vhi. Short decks of the
   core at band 21 with vctl held from the start and read 11 to 13 ns in (own runs begun
   at 03:13 to 03:18) read 4.510, 4.439, 4.372, 4.305 and 4.227 GHz. The slope from vlo to
   vtl was -3.73 GHz/V against -1.33 held, so the cubic gave -3.50 GHz/V at the lock point
   and 18.6 MHz at vtl, where the held curve is nearly straight (-1.33 to -1.47 GHz/V).

   Decks that stepped vctl from vmid to vlo, or the band from 17 to 21, 10 ns into the run
   (own runs at ss begun at 03:15 and 03:18, and at tt at 03:19) show four causes. The
   ring's frequency creeps for about 10 ns after the start (1.5 % from 6 to 9 ns at ss,
   0.5 % at tt), so the first band was read before the ring had settled. After a vctl step
   the frequency overshoots by about 0.7 % and rings at about 0.45 ns for about 1 ns,
   which one pole does not describe. The code steps ahead of a band's first plateau move
   the frequency where the fit takes it as constant. And while the ring rings, the period
   alternates from cycle to cycle, long on the rising edges when it is short on the
   falling ones, so a read over an odd count of one kind's periods is biased. The band
   step itself settles within 0.7 ns of its last code.

   The run now starts at vlo and holds it until its first plateau at 9 ns. Each plateau is
   1.8 ns long and read over its last 0.8 ns, bands alternate between rising and falling
   levels, so that no step is longer than one tap, and each read averages whole periods of
   both edge kinds. The bench's run at ss then read band 21 within 0.03 % of the held
   decks. The cubic's slope at N = 18 now changes 1.01, 1.05 and 1.04 times from vtl to
   vth at tt, ss and ff. The held-open core costs more (365 CPU-s at tt against 226 on
   commit 4475c6f), and the bench took 651, 860 and 643 CPU-s at tt, ss and ff (ss with a
   second core run for a band that missed its bracket).

   With these reads and the pump at its former ratio (own runs of the tree of commit
   c375b0c, begun at 03:38 at tt and ss and 03:50 at ff) the bandwidth was 10.22 to 11.35,
   9.32 to 10.29 and 10.61 to 12.22 MHz at tt, ss and ff, and bandwidth_drift 8.98 and
   11.89, 9.38 and 12.76, and 8.98 and 11.25 MHz (cold to hot, hot to cold). ff's N = 12 at
   vtl and ss's hot-to-cold case were over 12 MHz, and every figure fit inside 8 to
   12 MHz with Icp 0.891 to 0.940 times its value. The pump's input diode now has 73
   fins in place of 67, which lowers Icp by 8.0 % (19.61 against 21.32 uA at vmid, code
   16 and N = 18's band at tt, own runs begun at 03:55).

   Runs of commit 920d680 (model bench at ss, tt and ff begun at 04:03, 04:21 and 04:30,
   loop bench at tt begun at 04:03 on 2026-12-24) meet both rows at every corner. The
   bandwidth is 9.31 to 10.32, 8.49 to 9.36 and 9.73 to 11.17 MHz at tt, ss and ff,
   bandwidth_drift 8.23 and 10.80, 8.55 and 11.56, and 8.30 and 10.31 MHz, and the peaking
   at most 0.78, 0.64 and 1.07 dB. The loop bench at tt chose band 16 with a loop gain of
   6.81 MHz (Icp 20.03 uA from 4.36 uA of ibcp) and gave a step error of 19.09 % (edge 6),
   lock in 220 ns, no count error, the correction in the right direction, a spur of
   -38.2 dBc and 4.45 mW, in 1553 CPU-s.

   The jitter at ss rose with the honest reads, from 5.67 ps on commit 31dc071 (run begun
   at 03:07) to 7.93 ps (run begun at 03:38) and 8.21 ps with the new diode (run begun at
   04:03), because the loop at N = 18's lock point narrowed from 25.4 to 8.0 MHz and
   passes more of the ring's and the bias lines' noise. The CI run begun at 00:04 on
   2026-12-24 gave 4.21 ps on the tree before branch s8-drift, and that branch's bias
   block raised the bias block's share from 0.91 to 3.31 ps (run begun at 03:07). The row
   is open.

Bias block's noise through the swing reference (jitter, attempt 2, open)
   The swing reference (N102, N103 and R5) is a mirror of the untrimmed ibr with no filter,
   so the noise of the bias block and of the ibr diode reached vbl through the replica
   amplifier. In the model bench run begun at 04:03 on 2026-12-24 (commit 920d680) the bias
   block gave 5.00 ps of the 8.21 ps at ss, and the ibr diode (N1) 1.90 ps of the mirrors'
   3.43 (that run's line deck, split by device). Nothing fast needs ps, because neither
   band nor trk moves it.

   We tried a filter of the trk slew RC's kind on it (branch s9-jitter, not committed).
   The diode's node became psd, and 100 kohm with 10 pF (R6, C62) fed ps through a pair of
   64-fin handover switches that close when late rises, while a pair of 16-fin switches
   joined psd to ps until then, as the slew RC does for ibs. The benches start the core
   with late low, so their transients see the bypass and the swing follows ibr through the
   start as before. The slew RC's own handover switches (N104, N105) went from 16 to 64
   fins, because their channel noise reaches ibs unfiltered (1.23 and 1.15 ps in the run
   begun at 04:03).

   The model bench at ss on that circuit (own run begun at 04:50 on 2026-12-24, on
   003109b with the change) read 5.96 ps against 5 ps. The lines gave 4.46 ps (replica
   3.15, mirrors 2.79, slew RC 1.31, V-to-I 0.66, bias block 0.05), the ring 3.80, the
   pump 0.95 and R1 0.57. bw_mhz stayed at 8.49 MHz, peaking at 0.64 dB, drift_bw_mhz at
   11.47 MHz and lock_us at 8.44, and the tuning pole read 430 MHz against 437.

   The ring bench at ss on the same circuit (own run begun at 04:50, one simulation at a
   time) is compared with the run of commit 208c82d begun at 01:03. The drift margin read
   +6.59 % (bands 10 and 22), the tuning pole 123 MHz against 128, with 32 fast codes,
   2.09 to 5.96 GHz, an overlap of 42.6 %, a stage delay of 10.49 ps, a mode boundary
   error of 3.54 % and 4 of 4 ramps fast, in 2040 CPU-s. kvco_linearity read 1.65 at
   code 16 and 1.49 at code 15 against 1.24 there, and the other covering codes 1.01 to
   1.21. These are the middle codes that read high before, where the map's reads carry
   the tuning path's ringing, and the cause was not traced further.

   The bias block's share is gone, and what is left sits on lines that the fine current
   must reach quickly. By device, the replica's main and auxiliary tails and its load
   (N92, N94, N37) give 1.88, 1.58 and 1.79 ps, the vba diode (N31) 1.80 ps and band 4's
   mirror (N5) 1.32 ps. With the ring's 3.80 ps the lines must come to about 3.0 ps. In
   the same line deck with the replica four times wider, at four times its current, the
   lines gave 3.59 ps, about 5.3 ps in all (own run begun at 05:08). So the row also needs
   more current in the auxiliary and main diodes or less of the ring's own noise, and the
   split on main is left as it was.

Logic
-----

Unknown start of the reset
   With rst_n starting at 0 in the testbench, the asynchronous reset never fired, so the
   ck_div counter stayed unknown and the search chose band 1. The testbench now starts
   rst_n unknown, and the reset test fails on any unknown or floating output.

Outcal polarity
   The comparator convention in outcal was the opposite of the search replay, so every
   calibration was refused. A higher trim code now raises vsp - vsn in both.

Mode jump at the first probe
   With mode silent and the jump at the first probe code, every count still rose with
   the code, and the loop locked in the slow mode at band 24. The search now takes a
   first 64-cycle count at code 8 and checks each probe against the nearest counted codes.

Slow lock after a count misread
   A count misread by one sent 3 of 12 cold starts through a second bracket check and
   lock took 12.3 us. The search now takes the code above its result when that count is
   nearer 64, and every cold start locks within 8.2 us.

Outcal against the replay
   In a CI run begun at 23:37 on 2026-12-22 (stopped), the logic bench's cross-check of
   outcal against the Python replay disagreed on four of six seeds. The replay had taken
   the buffer's trim directions from the rbuf bench (a higher dtrim lowers duty, a higher
   strim delays Q), while outcal and the tile model still raised every code on the same
   comparator bit. outcal now has one direction bit a trim, and the tile model's sensor
   follows the buffer.

Band map removed under the model bench
   In the same stopped run the model bench ended at its first step, because the ring
   bench's rework had removed the ring-alone band map that the model bench uses to aim
   its band search. The map is back in bench_band beside the held-open decks.

Ratio trim from the counts
   bandsearch set icp once from the spread of the two ck_half counts, taking the pump at
   its nominal current. The counts measure Kvco, which goes as 1/I, while the self-biased
   pump's Icp already follows I, so the trim put the ring current's own error back into
   the loop gain. In the logic bench run begun at 18:46 on 2026-12-23 (commit ac27033 of
   branch s6-logic) the counts asked for codes far below 0 at tt and ff and the trim
   stopped at 0. icp is now the ICP register's code (reset 16) in automatic mode too.

Ring and buffers under mismatch
-------------------------------

Buffer sensitive to mismatch (open)
   Under the stated mismatch the first buffers' duty errors reached 12.6 % and the
   quadrature error 35 degrees before trim, against a 5 % duty trim that was not monotonic
   (1-fin sinks), and every seed of 1 to 4 was refused at tt (own runs, 2026-12-22). The
   second buffer has 12-fin single-ended stages, a steered duty trim of 0.5 uA units at
   300 nm, which holds the common mode, and skew capacitors of 7 to 56 fins. Its trim
   reaches -16/+16 % and -18/+21 % on seeds 1 and 2 and is monotonic wherever the output
   switches, but 10 codes were dead, and a code steps 2 to 7 %. The ring swings only
   +-80 mV at ph1, about vdd - 50 mV, so the input stage's offset still gives 10 to 40 %
   of duty error, and only one seed calibrates (tt seed 3, 4.43 degrees and -3.64 % duty).
   The input stage needs an offset that does not enter the duty, a larger ring swing or a
   wider trim word (listed).

Skew sensor against a late complement
   dsense compared XOR(I, Q) with XOR(Ib, Q), so a complement that was not I's exact
   inverse moved its null by up to 12 degrees. It now reads skew through both
   complements, and with both 3 ps late the null moves 0.08 degrees. Duty is read against
   half the supply, and that null sits 0.61 % off at tt (listed).

Restarts from an unsteady ring
   Short runs restarted from snapshots taken while bgood was still low, so vba kept
   falling and the period grew from 211 to 277 ps in 20 cycles. The phase measurement
   then refused the waveform and the CI run's rbuf bench stopped on seed 1 at every
   corner. The bench now checks bgood and a steady period after each start, and a seed
   that can't be measured is reported while the others still run.

Band search between two bands
   Seed 3 moved back and forth between bands 13 and 14 until its tries ran out. A band is
   started once, and vctl then moves from the same snapshot.

Tied codes in the snapshot
   Tying the codes that never change saved a fifth of each point's cost, but the buffers
   left out of the snapshot forced gmin stepping of about 150 CPU-s a run, so they are
   driven again.

Unsettled sensor reference in the rbuf bench
   dsense reads duty against xsense.half, a 100 kohm divider that settles together with
   the averaging RC much more slowly than the 10 ns start. The bench took it from the
   start's snapshot, so on tt seed 1 mux_n, which follows it, averaged 0.338 to 0.340 V
   over the stepped dtrim_q run instead of 0.35 V (run begun 22:23:31 on 2026-12-23,
   commit 2f2476f), and at the end of an untrimmed run it had fallen to 0.236 V (run begun
   22:44:32, stopped). The searches therefore compared each duty with a low and moving
   reference, and dtrim_i's slope came out at -8.57 mV a code against -5.72 mV with the
   reference in place (run begun 22:53:15). The code reads and comparator runs now preset
   xsense.half to half the supply. Seed 1's dtrim_i then ends on code 1 instead of 4
   (former bench with the preset, run begun 23:31:55), or on code 0 and is refused after
   the bench's CPU cuts, where the comparator's decision at code 1 sits at its threshold.

A start from the map's last point
   Restarting the dwells from the map's last point would save the 7 ns start, but the
   sensor, the comparator and the code buffers, which the map leaves out, needed dynamic
   gmin stepping for the operating point (1008 of the run's 6079 iterations), and the run
   took 79 CPU-s against 67 for the whole start (tt seed 1, run begun 22:41:27 on
   2026-12-23, stopped). The start from ramped supplies stays.

Duty sink on the buffer
   A fixed 24 uA sink on pre_b pulled pre's common mode down until the buffer stopped at
   ss (25.9 % duty at the middle code). The steered units replaced it.

Buffer bench drive
   The buffer's block bench drove 0.35 V at vdd - 0.2 V, stronger than the ring, so it
   overstated the trims' reach. It now drives the ring's own swing and starts from a
   ramped supply, because the larger skew capacitors made its operating point singular.

Quadrature error not wrapped
   One ss run printed -263.8 degrees for an error of +96.2. The error is now wrapped into
   a half turn either way.

Unequal output loads
   With only dsense on ck_ib and ck_qb, ck_ib ran 17 ps ahead of I's complement and the
   skew search was refused even without mismatch. Every buffer output now carries 20 fF,
   in the rbuf and loop benches.

Restart from a snapshot
   Under uic the devices' internal nodes cannot take an initial condition, start at zero
   and stopped the ring. Holding every node except the sources' own lets each short run
   start from the first run's state in 3 iterations.

Band under bias mismatch
   Bias mismatch moved the ring by up to 15 % (seed 1 at 3.81 GHz and seed 2 at 5.02 GHz
   on band 13), so each seed moves its band as the search would until it runs within 2 %
   of 4.5 GHz.

Band map on the whole rbuf deck
   With the sensor, the comparator and 22 kit buffers in the deck, a seed's band map cost
   about 11 CPU-s a simulated nanosecond (seed 1 at tt, run begun at 18:32 on 2026-12-23,
   stopped at 15 ns). It now runs on the ring with its buffers and their loads only, about
   100 CPU-s for 19.6 ns.

Snapshot reader
   The first reader of the binary snapshot let its name pattern run across lines and
   counted one name too many, so every seed failed at tt (run begun at 18:37 on
   2026-12-23). Matching spaces and tabs only fixed it.

Simulator traps
---------------

Kit cell symbols
   Kit-cell symbols of type subcircuit made xschem write an empty .subckt for the cell,
   which shadows the kit's own. Every kit symbol is now of type primitive.

Operating point with kit cells
   ngspice's default sparse solver fails the operating point when kit cells sit at
   opposite levels, and static kit-cell nodes stall Newton at the default abstol of
   1 pA, so the step falls to femtoseconds (one 8 ns dsense run took 295 s). The benches
   use KLU, abstol of 1e-10 or less and a shunt of 1e9 to 1e12 ohm on every node.

Kit flip-flops with the clock low
   DFFHQNx1 and DFFASRHQNx1 have no operating point at full supply with CLK low. The block
   benches start such chains from supplies ramped from zero.

Counter bench step limits
   The counter bench's bottom-rate deck at tt stopped with the step too small in the kit
   buffer of the clock at a 17 ps step limit, under the divider bench's options and the
   loop bench's alike (runs begun at 19:01 to 19:11 on 2026-12-23, branch s6-count). The
   clock started at 0.3 ns and a 5 ps limit cured tt, but ff's bottom-rate deck still
   stopped at 10.4 ns under trap, on kit flops (run begun at 19:54) and again on sdff (own
   run begun at 22:49, branch s7-sdff), also with the clock fed through 200 ohm in place
   of the buffer (22:54). Under gear it ran (22:56). ff's top-rate deck, which had run
   under trap, then stopped at 3.07 ns under gear, with the clock fed through 200 ohm and
   straight from its source alike (22:59 and 23:02), and ran under trap with the clock
   straight from its source (23:04). The hold deck under trap with a 20 ps limit stopped
   at 0.33 ns in the kit buffer of ck_half, and through 200 ohm at 66 ps in the supply
   ramp (22:40 and 22:41, at tt). At a 10 ps limit it ran in the ss bench (23:05), but at ff
   it lost the step under trap and then under gear, at 4.31 ns in the kit buffer of
   count_rstn (23:05), and with count_rstn and count_run straight from their sources at
   4.34 ns in the first stage's clock inverter (23:12), as the first counted edges
   arrived. With those sources tt lost it too, at 6.1 ns under trap and 10.2 ns under
   gear in the second synchroniser flop (23:38). The bench now drives the clocks, and in
   the hold deck count_rstn and count_run, straight from their sources, limits every
   deck's step to 5 ps, and runs each deck under trap, and again under gear when trap
   loses the step. That hold deck ran at ff (23:14). The former deck with kit buffers at
   10 ps, which had run at ss, also lost the step at tt, at 11.3 ns in the kit buffer of
   count_rstn (23:40). The present deck's hold at tt then ran under trap at 5 ps in
   2765 CPU-s (whole counter bench at tt, own run begun at 04:09 on 2026-12-24, branch
   s9-count).

Repeated time points
   At ff, after each edge of the reference source ngspice restarted with steps far below
   the printed precision of time, so 63 points of the ten-cycle run printed with the time
   of their neighbour and the measurements refused the waveform. The reader now keeps the
   last point of each printed time and still fails on time that runs backwards.
