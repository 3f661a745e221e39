Loop bench
==========

The loop bench (``ondaq/bench_loop.py``) runs the transistor loop at N = 18 in the two
runs that the specification allows in place of the whole loop: ten reference cycles of the
whole core started in lock, on time and 30 ps late, and a settling run of the transistor
pfd, cp, lpf and bias around a behavioural ring and dividers. This document covers how the
bench picks the pump code and how it keeps its CPU down. The settling run and the
ten-cycle comparison are described under Settling and ten-cycle runs, below.

Pump code
---------

The pump is self-biased. Its current is a fixed 48 units plus the code's, each unit
about 5/70 of ibcp (5 fins against the 73-fin input diode), so that Icp = 4.59 ibcp
(48 + code)/64 and code 16 gives 4.59 x ibcp. We choose the
code as bandsearch does. The slope between the held-open core's frequencies at vlo and vhi
(what bandsearch's two counts give) sets the code whose nominal Icp, with ibcp at 10 uA and
R1 at 20 kohm, brings the loop gain Icp R1 |Kvco| / (2 pi N) nearest 7.4 MHz. That is the
middle of the 6.1 to 8.8 MHz the sampled model allows at tt passives (the architecture, Loop
budgets). The code is clipped to 0 to 31.

On today's core, which still takes ibcp from bias and tunes through the dcells' fine
devices, the window's slope is about twice what the current-mode tuning is drawn for
(-1.98 GHz/V at tt against the 0.84 GHz/V that puts code 16 at 7.4 MHz). The code then
clips at 0 at tt and ff, and the loop runs hotter than its centre (13.1 MHz of nominal loop
gain at tt). Once split feeds ibcp, Icp follows the ring's current and the code only trims
what is left.

The pump bench prints Icp against the code at 75, 100 and 125 % of ibcp, with vctl at vmid.
The runs below were begun at 18:42 (tt, ff) and 18:43 (ss) on 2026-12-23, on branch s6-pump
(the pump of commit a7b89ac), with ibcp from a PMOS mirror of an ideal 10 uA.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - ss
     - ff
   * - Icp up/dn at code 16 and vmid (uA)
     - 50.81, 50.74
     - 51.82, 51.99
     - 51.00, 50.92
   * - Icp over ibcp against 5 (48 + code)/64, codes 0 to 31 (%)
     - -3.3 to -2.2
     - -3.2 to +1.5
     - -2.9 to -2.0
   * - spread of Icp/ibcp over ibcp from 75 to 125 % (%)
     - 1.58
     - 2.68
     - 1.15
   * - up/dn mismatch over vlo to vhi, codes 0, 16 and 31 (%)
     - 1.51, 1.54, 1.58
     - 2.07, 1.55, 1.65
     - 1.69, 1.70, 1.73
   * - switch time, to 90 % (ps)
     - 14.0
     - 19.8
     - 10.5
   * - force switches, vctl off the tap (mV)
     - 14.8
     - 21.4
     - 9.9
   * - pump power, zero-offset cycle (uW)
     - 114
     - 109
     - 122

Restarted and reduced runs
--------------------------

Four measures keep the bench's CPU down.

- The pilot and both ten-cycle runs start from one warm-up run. It runs the ten-cycle deck
  to 10.8 ns, where the ring has stopped creeping and the dividers are still in reset, and
  writes every node's voltage with ``wrnodev``. Each later run takes those voltages as
  ``.ic`` without ``uic``, so ngspice solves the operating point with the nodes held, which
  gives the models' internal nodes (they are left out of the file). Times of a restarted
  run are counted from 10.8 ns, and the bench moves them back before it measures.
- The held-open probes, whose dividers stay in reset, carry a core in which div2 and its two
  dummies are cut to the devices on their clock input, with the other terminals on the rail
  of the device's type, and div69 is left out with ck_div held low. The bench writes that
  core from ``spice/core.spice`` and div2's netlist in each run, so a change to either is
  followed.
- The core's time step is set per corner from a recorded run, as the bench's comments name
  (5 ps at tt and ss, 4 ps at ff, and 6 and 4 ps for the settling run).
- The settling run and the ibcp run hold their fixed codes (band, trk, icp and frc) on the
  tie_one and tie_zero nets, as the core decks do, in place of a kit inverter for each of
  the 18 bits.

``python -m ondaq.bench_loop --full`` runs the former way, from zero and on the whole core.

The A/B record at tt
--------------------

Both runs below were made with the bench and pump of commit 3f779a2 (branch s6-pump) on
2026-12-23 while other benches shared the machine, so their CPU is comparable with each
other but not with the CI runs.

The run with the restart and the reduced probes was begun at 18:43 and the ``--full`` run at
19:05. The load average stood near 9 on 8 cores, and the identical settling run took 322 and
468 CPU-s in the two, so the time points are the fairer measure of what the changes save.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - figure
     - restarted, reduced
     - ``--full``
   * - band, vctl preset (V), Kvco over the window (GHz/V)
     - 17, 0.23902, -1.9799
     - 17, 0.23900, -1.9793
   * - held-open core at vlo, vmid, vhi (GHz)
     - 4.58775, 4.31629, 4.17197
     - 4.58765, 4.31627, 4.17200
   * - preset error (%), ck_div lag (ps)
     - -0.163, 105.36
     - -0.147, 105.36
   * - first errors, on time and late (ps)
     - -2.563, -32.150
     - -2.559, -32.151
   * - difference at the last edge (ps)
     - 2.087
     - 2.074
   * - step_err_pct
     - 18.76
     - 18.83
   * - correction_sign, period change (fs), plate change (mV)
     - -1, -2.15, 0.2360
     - -1, -2.48, 0.2361
   * - count_err, spur (dBc), power (mW)
     - 0, -46.87, 2.112
     - 0, -46.84, 2.112
   * - settling run: lock_ns, static phase (ps)
     - 48.0, -3.94
     - 48.0, -3.93
   * - held-open probe: time points, CPU-s
     - 2277, 75.3
     - 2277, 79.5
   * - warm-up and pilot: time points, CPU-s
     - 1583, 59.9
     - 1575, 51.7
   * - ten-cycle runs: time points, CPU-s
     - 16559, 716.6
     - 19531, 725.3
   * - bench CPU-s
     - 1249
     - 1224

Every loop figure moves by less than its own resolution. The core's time points fall by
13 % (20419 against 23383). Cutting the dividers saves about 5 % of a held-open probe, since
div69 is small now that it is built from the core's own flip-flop.

Tie nets in the settling run
----------------------------

The settling run's deck is small (bias, split, pfd, cp and lpf around the behavioural
ring), so its 18 code drivers, each a kit inverter with its parasitic network, took a
large share of every Newton iteration. On the two tie nets the run keeps its time points
and iterations and loses about a fifth of its CPU. Two runs of each form of the first
50 ns of the tt settling deck, made one after the other, took 44.3 and 50.7 CPU-s with a
driver for each bit and 37.4 and 35.8 CPU-s on the tie nets (own runs begun at 03:20 on
2026-12-24, on the deck of the CI run begun at 00:04 on 2026-12-24). Over the first
150 ns the tie-net form (own run begun at 03:12) put every error within 0.2 fs of the CI
run's.

At tt the whole bench ran before and after the change, on branch s9-loopcpu on
2026-12-24: commit 31dc071 begun at 03:07 and commit 114881a begun at 03:28. At ss and
ff the settling and ibcp decks of the changed bench (runs begun at 03:23 and 03:44) were
written back into the former form, with a driver for each bit, and run again (begun at
03:52 and 04:01). Every other deck of the bench is the same in both forms.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - figure
     - tt before
     - tt after
     - ss former
     - ss after
     - ff former
     - ff after
   * - ibcp (uA)
     - 4.36312
     - 4.36312
     - 4.64662
     - 4.64662
     - 4.66164
     - 4.66165
   * - settling run: first error (ps)
     - -200.905
     - -200.905
     - -200.490
     - -200.490
     - -201.104
     - -201.104
   * - static phase offset (ps)
     - -6.5375
     - -6.5373
     - 13.0885
     - 13.0881
     - -11.5065
     - -11.5066
   * - lock_ns
     - 204
     - 204
     - 160
     - 160
     - 212
     - 212
   * - step_err_pct
     - 18.8576
     - 18.8577
     -
     - 23.7679
     -
     - 11.1559
   * - settling run: time points, iterations
     - 86987, 237484
     - 86987, 237436
     - 86992, 194196
     - 86992, 194175
     - 129842, 336900
     - 129842, 336831
   * - settling run (CPU-s)
     - 511.7
     - 447.1
     - 463.8
     - 377.7
     - 961.8
     - 795.9
   * - bench (CPU-s)
     - 1210.5
     - 1212.1
     -
     - 999.0
     -
     - 1752.7

The figures that rows read agree to five digits, and the static phase offset moves by
less than 1 fs. Other runs shared the machine (load average about 6 on 8 cores), and the
unchanged ten-cycle runs took 495 CPU-s in the bench run before and 548 CPU-s in the
run after, so the bench totals at tt hide the saving. Against its own bench run's
ten-cycle runs, the settling run fell from 1.03 to 0.82 times their CPU.

The bench is still well above the plan's 11 CPU-minutes a corner. Its CPU now sits in the
two ten-cycle runs of the whole core, which must stay whole because the late run gives
power and both must match for the difference, and in the settling run at its fixed step.
Three more cuts were tried and left out.

- Removing the tracking comparators, their clock buffer and dsense down to its XOR gates
  from the held-open probe left it at 9907 and 10113 iterations against 9911, with no
  saving that the machine's load let us see (own runs begun at 03:18 on 2026-12-24, on the
  unchanged bench's probe deck at tt).
- A shorter settling run moves lock_ns and the static phase offset, because the error
  still drifts at the end of the run. Read up to 100 of its 125 cycles, the CI run begun at
  00:04 on 2026-12-24 gives lock at 160, 168 and 188 ns and offsets of -3.7, +10.7 and
  -9.9 ps at tt, ss and ff, against 180, 240 and 200 ns and -5.8, +7.1 and -11.0 ps.
- A longer step limit for the settling run changed its errors by several picoseconds
  (design failures, Settling step with the codes on tie nets).

Probe and preset reads
----------------------

After the kick the ring's frequency creeps for several nanoseconds (at ss it rises by about
1.2 % from 6 to 9 ns in the probe of the ss run below), and after each vctl step it rings at
about 0.45 ns, with the period alternating from cycle to cycle between rising and falling
edges (at ff still by about 1 % at the end of the vmid plateau). The bench therefore reads
nothing before 9 ns. The held-open probe holds vctl at vlo from the start and then gives
each of vlo, vmid and vhi a plateau of 1.8 ns, read over its last 0.8 ns on both edges and
over pairs of periods (``measure.plateau_frequency``). The warm-up runs to 10.8 ns and reads
the preset's frequency from 9 ns, and the dividers leave reset at 11 ns.

With the former reads from 7.5 ns the probe caught vmid low at ss, so the parabola through
the three reads gave too steep a Kvco at the preset, and the warm-up read the preset during
the creep, so the on-time runs walked (design failures, Step agreement at ss after the
swing reference). The runs below compare the two. The former bench is commit 114881a on
branch s9-loopcpu, begun at 03:28, 03:23 and 03:44 on 2026-12-24, and the present one is
commit c4fbc3e on branch s9-preset (65717d2 at tt, whose change leaves the reads as they
were), begun at 04:41, 04:20 and 04:20, all with other runs sharing the machine (load
average about 6 to 7 on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - figure
     - tt former
     - tt
     - ss former
     - ss
     - ff former
     - ff
   * - band, vctl preset (V)
     - 16, 0.2815
     - 15, 0.2151
     - 21, 0.2073
     - 21, 0.2055
     - 11, 0.3029
     - 11, 0.2943
   * - Kvco at the preset, over the window (GHz/V)
     - -2.047, -1.924
     - -2.137, -2.114
     - -1.674, -1.492
     - -1.344, -1.429
     - -2.278, -2.402
     - -2.587, -2.547
   * - preset error (%)
     - +0.962
     - -0.009
     - -1.047
     - -0.061
     - -0.216
     - +0.064
   * - on-time error at the first and last edge (ps)
     - -2.3, -158.6
     - -2.6, -1.8
     - -3.6, 8.8
     - -3.6, -4.6
     - -2.0, 82.0
     - -2.0, -15.4
   * - step_err_pct
     - 18.86
     - 14.95
     - 23.77
     - 17.31
     - 11.16
     - 20.45
   * - lock_ns, static phase (ps)
     - 204, -6.54
     - 176, -3.25
     - 160, 13.09
     - 212, 14.65
     - 212, -11.51
     - 192, -11.40
   * - spur (dBc), power (mW)
     - -37.61, 4.450
     - -52.65, 4.567
     - -54.76, 3.902
     - -52.23, 3.903
     - -41.70, 5.102
     - -47.64, 5.112
   * - held-open probe: time points, CPU-s
     - 2277, 52.5
     - 2931, 84.2
     - 2277, 56.6
     - 2931, 70.5
     - 2825, 68.0
     - 3644, 100.2
   * - warm-up: time points, CPU-s
     - 1494, 42.7
     - 2194, 72.8
     - 1494, 42.3
     - 2194, 77.7
     - 1855, 64.5
     - 2730, 111.9
   * - bench (CPU-s)
     - 1212
     - 1486
     - 999
     - 1249
     - 1753
     - 1848

The ten-cycle runs keep their time points, and the longer probe and warm-up add about 650
and 700 points at tt and ss. At ss the difference of the ten-cycle runs moves by at most
1.3 ps at any edge, while the model's response moves by up to 3.3 ps with the lower Kvco,
which takes step_err_pct from 23.77 to 17.31 %. At ff the walk of the former on-time run had
hidden part of the lag, and the row read 20.45 % against 20 % on that branch. With the
pump's 73-fin input diode as well, the CI run begun at 06:18 on 2026-12-24 reads 16.55,
17.21 and 19.68 % at tt, ss and ff. In every pair the pump
puts less charge on the filter than the model's Icp, 0.59 to 0.96 of it (design
failures, Pump charge in the core).

Misses of the former icp rule
-----------------------------

The loop rows at tt from the run begun at 18:43 are met except ``lock_correction``.
The code clips at 0 (Icp 37.5 uA nominal) and the loop gain is 13.1 MHz against the
7.4 MHz centre. The difference of the two ten-cycle runs corrects the 30 ps within six
cycles and overshoots to +2.2 ps (the model gives +2.4 ps at the same cycle). The period
over the last three edges is then read while the phase returns from that overshoot, which
gives -2.2 fs, so the sign reads -1. With the former rule's 22 uA the same window still
saw the correction. ``step_agreement`` gives 18.8 % against 20 %, where the README's CI run
with the former rule gave 7.2 %.
The transistor loop's correction lags the model's in cycles 2 to 4. Both rows come back
when the slope from split's V-to-I puts the code near 16.

At ss (run begun at 19:23 on 2026-12-23, same bench) the code is 6 and the nominal loop gain
7.39 MHz, and every loop row is met: lock in 196 ns, count_err 0, correction_sign +1, spur
-62.0 dBc and step_err 8.8 %, in 1187 CPU-s. ff was not run on this branch. With
its window slope of -4.02 GHz/V (the CI run begun at 14:46) the code clips at 0 and the
nominal loop gain is near 27 MHz.

Settling and ten-cycle runs
---------------------------

The whole transistor loop costs about 8.4 CPU-s a simulated nanosecond, so the bench runs
the two runs that the specification allows in its place.

- The settling run puts a behavioural ring and dividers around the transistor pfd, cp,
  lpf, bias and split, whose ibcp feeds the pump. The ring's frequency against vctl is
  fitted at the corner to the held-open core (the whole core with the dividers in reset
  and vctl from a source, at vlo, vmid and vhi), and ck_div lags the ring as the
  transistor dividers do. The reference is placed so that the first error is -200 ps
  (ck_div early), and lock_ns is the time to the first edge from which every error stays
  within 10 ps of the settled value, for 20 edges at least.
- The transistor runs start the whole core in lock at the chosen band and vctl, with the
  reference placed from a pilot run that stops at ck_div's first edge. Ten reference
  cycles run twice, once on time and once 30 ps late. The late run gives count_err (ring
  cycles in each ck_div cycle against 18), spur and power. The difference of the two runs
  gives correction_sign (+1 when the ring's period rises and C1's charge moves vctl
  against Kvco, both of which cancel the late reference), and step_err_pct compares it
  with the model's response to the same 30 ps step, with the run's own band, Kvco at the
  preset, pump code and filter.

The band is chosen as bandsearch chooses it. A binary search at vmid runs on the ring
alone, which is cheap, and a bracket check on the held-open core then moves one band
towards the target while the band does not bracket 4.5 GHz. icp stays at the ICP
register's code 16, as bandsearch leaves it, and the split's ibcp is read from a short run
of the bias block and split at the band and the preset vctl.

The CI run begun at 06:18 on 2026-12-24 (commit 3142ac3) gave these figures beside the
loop rows. The settling run takes a 6 ps step at tt and ss and 4 ps at ff.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss
     - ff
   * - band code at N = 18
     - 15
     - 21
     - 11
   * - vctl preset (V)
     - 0.215
     - 0.205
     - 0.294
   * - Kvco over the tracking window at N = 18 (GHz/V)
     - -2.11
     - -1.43
     - -2.55
   * - ibcp and Icp at icp 16 (uA)
     - 4.59, 21.1
     - 4.65, 21.4
     - 4.70, 21.6
   * - loop gain Icp R1 Kvco / (2 pi N) (MHz)
     - 7.87
     - 6.48
     - 7.77
   * - settling run: first error (ps)
     - -200.5
     - -200.4
     - -201.2
   * - settling run: static phase offset (ps)
     - -3.6
     - 15.0
     - -12.0
   * - bench CPU (s)
     - 1318
     - 1173
     - 1638

Counter in the ten-cycle runs
-----------------------------

The loop bench at tt ran on commit 938e46d with hcount idle in the core (begun at 03:36 on
2026-12-24, beside the model bench at ss), and is compared here with the bench of branch
s8-drift on the same circuits without hcount (begun at 01:03). With the counter's load on
ck_half, ck_div lags ck_i by 18 ps more. Lock, spur and the static phase offset came out
as before, and the ten-cycle runs took the same number of time points but more CPU time
(pending hcount_core_cost).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - figure
     - without hcount (01:03)
     - hcount idle (03:36)
   * - band, vctl preset (V), Kvco at the preset (GHz/V)
     - 16, 0.282, -2.047
     - 16, 0.282, -2.047
   * - preset error (%)
     - +0.96
     - +0.96
   * - ck_div's lag behind ck_i (ps)
     - 105.0
     - 123.0
   * - count_err, correction_sign
     - 0, +1
     - 0, +1
   * - step_err_pct (edge)
     - 18.86 (6)
     - 18.27 (5)
   * - spur (dBc)
     - -37.6
     - -37.6
   * - power (mW)
     - 4.45
     - 4.46
   * - lock (ns), static phase offset (ps)
     - 204, -6.54
     - 204, -6.54
   * - bench CPU-s
     - 1222
     - 1676

Forced reads
------------

Every count of the band search is made with ``frc`` forcing vctl to a tap of the bias
block's string and with ``hold`` keeping the pfd in reset (logic document, Band search).
The string is 2.5 kohm, so a tap's Thevenin resistance (0.62 kohm or less) is small
against R1 and vctl sits at its tap while C1 charges behind R1.

The forced-read run checks this on transistors at each corner. It holds the bias block,
split, pump and filter as ``core.spice`` wires them, with up and dn low as ``hold`` leaves
them, and steps ``frc`` as bandsearch does, with the waits and count lengths read from
``rtl/bandsearch.sv`` and ``rtl/seq.sv``. A second bias block that nothing loads gives the
open taps. The run starts from zero supplies, so the first 64-cycle probe at vmid comes
about 80 cycles after the search starts, while C1 still charges. Then come the 512-cycle
counts at vlo and vhi and a second count at vlo, as after a missed bracket, which is the
largest step. The figures are the mean vctl over each count against its open tap.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure (mV)
     - tt
     - ss
     - ff
   * - first probe at vmid (forced_probe_error, at most 5)
     - 1.18
     - 2.39
     - 0.34
   * - bracket counts at vlo, vhi and vlo again, worst (forced_tap_error, at most 1)
     - 0.28
     - 0.56
     - 0.11

One edge of a 512-cycle count of ck_half is 0.4 to 0.5 mV of vctl, and one edge of a
64-cycle probe of ck_div about 28 mV, at the covering bands' Kvco of up to 2.54 GHz/V (ring
bench in the CI run begun at 03:09 on 2026-12-25), which sets the two rows. The figures are from the loop bench runs begun at 14:33 on 2026-12-25 (commit 8413abe), and the CI run begun at 17:44 (commit 032cc01) read the same.

``make forced-counts`` counts the probes on the whole transistor core. It takes the loop
bench's band and the two above it at N = 18, holds vctl at vmid through ``frc`` with the
reference and dividers running, and counts ck_div over bandsearch's probe window (SETTLE
cycles, then 64). Each count must lie within one edge of the held-open core's frequency at
vmid and on the same side of 64 (not judged where the expectation lies between 64 and 65).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner, band
     - held open (GHz)
     - expected
     - count
     - mean vctl (V)
     - vmid tap (V)
     - verdict
   * - tt, 21
     - 4.316
     - 61.38
     - 61
     - 0.3128
     - 0.3128
     - met
   * - tt, 22
     - 4.474
     - 63.62
     - 63
     - 0.3128
     - 0.3128
     - met
   * - tt, 23
     - 4.633
     - 65.89
     - 66
     - 0.3128
     - 0.3128
     - met
   * - ss, 27
     - 4.463
     - 63.47
     - 63
     - 0.2963
     - 0.2963
     - met
   * - ss, 28
     - 4.591
     - 65.30
     - 65
     - 0.2963
     - 0.2963
     - met
   * - ss, 29
     - 4.719
     - 67.12
     - 67
     - 0.2963
     - 0.2963
     - met
   * - ff, 18
     - 4.374
     - 62.21
     - 63
     - 0.3289
     - 0.3289
     - met
   * - ff, 19
     - 4.552
     - 64.74
     - 65
     - 0.3289
     - 0.3289
     - met
   * - ff, 20
     - 4.735
     - 67.34
     - 67
     - 0.3289
     - 0.3289
     - met

The runs were begun at 13:58 on 2026-12-25 at ss (commit 2ff5b21) and at 14:11 at tt and ff
(commit e1c3c7e with the loop bench's settling retry and the documents not yet committed),
on the pfd's former hold gate, an OA21 that held the reset exactly as the present AOI21
does. They took 3.0, 3.1 and 3.9 CPU-hours at ss, tt and ff, partly beside other runs.
With the AOI21 the run at ss (begun at 19:00 on 2026-12-25, commit 3351306, 2.5 CPU-hours)
counted 63, 65 and 67 again, with vctl 0.01 mV from the vmid tap; tt and ff were not run
on it.
With the pfd running (``HOLD_LOW=1``) the same bench at ss counted 64 on every band (design
failures, Forced counts pulled by the pump).

Whole transistor loop
---------------------

``make loop-whole`` runs the bench with the whole transistor loop settling from the
200 ps step as well. Own runs on 2026-12-22, on the circuits before the tracking trim
(commit aa39b64), settled from a first error of -200.0 ps in 32 ns at tt, 40 ns at ss and
232 ns at ff, with static phase offsets of -2.1, 2.3 and -3.3 ps, in 5633, 5391 and
7214 CPU-s for 508 simulated ns (tt and ss begun at 17:49 at a 3 ps step, ff begun at
21:08 at 2 ps). The settling runs of the same benches gave 104, 104 and 212 ns. The ring,
split and loop bench have changed since, and the whole loop has not run on the present
design (pending loop_whole).
