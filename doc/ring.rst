Ring and output path
====================

The ring (``ring8``) is eight differential dcell stages, each with a main pair driven by
the stage before and an auxiliary pair driven by the stage three back. The band code
splits a fixed tail current between the two pairs, and the split's V-to-I turns vctl into
a current added ahead of the tails and the replica. An 18-fin MOS capacitor on each
stage output sets the range, so that band 0 at vhi still reaches 3.0 GHz at the fastest
end of temperature and supply (ff, 125 C, 0.735 V) and band 31 at vlo still reaches
4.5 GHz at the slowest (ss, 125 C, 0.665 V). I and Q are taken at stages 1 and 5
through cml2cmos, stage 3 goes to a third buffer for modedet, and div2 on ck_i gives
ck_half, which clocks div69 and hcount.

Ring bench
----------

The ring bench runs the core held open as the loop carries it: the bias block, the split
at trk 32, the ring, the I, Q and stage-3 buffers with div2 and 20 fF on every output,
and modedet, with vctl from a source. A short probe at code 31 steps vctl by 20 mV and
fits the period's settling twice, as a single pole (vi_pole_mhz) and as a damped ringing
(vi_ring_mhz, vi_ring_decay_ps), and reads codes 0 and 31 to predict the covering bands.

The map then reads every code at vlo, vmid and vhi in one run, with extra reads at vtl and
vth on the covering bands. Each code is read at one tap before vctl moves, and after each
vctl step the map waits until both fits leave less than 0.3 % of the step
(map_level_settle_ps). The vtl, vmid and vth passes all step the code down, so that each
inner read follows the same code step. A step that flips band bit 2 or above sets the path
ringing too, so the inner reads on the dwell codes wait after it as well
(map_code_wait_ps). For each covering band the bench prints Kvco and kvco_linearity, the
ratio of the steeper to the shallower half-window Kvco over vtl to vth.

modedet is checked at every read, past the mode boundary and after the four supply ramps.
modedet_misses counts the reads where modedet disagrees with the mode told by the ring's
I-to-Q and adjacent-stage lags, and a read with no mode counts as a miss. The frequency
against trk is swept at tt, where the trk rows are read, and at ss and ff too when
``RING_TRK_SWEEP=1`` is set. For the drift row the bench chooses the bands for 3.0 and
4.5 GHz at vmid and trk 32 from its own map at one end of the temperature and supply
ranges, and checks their reach at the other end with two short runs of those bands, at
trk 63 and vlo and at trk 0 and vhi. A third short run reads band 0 at vhi and trk 32 at
125 C and 0.735 V for the row range_low_hot_high. ``make span`` reads bands 0 and 31 at
vlo, vmid and vhi at both ends of temperature and supply at tt, ss and ff, outside CI
(crossings document).

The CI run begun at 03:09 on 2026-12-25 (commit ccef39d) gave these ring bench figures
beside its sign-off rows.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss
     - ff
   * - band and vctl (V) for N = 18
     - 22, 0.305
     - 27, 0.279
     - 19, 0.353
   * - Kvco over the covering bands (GHz/V)
     - 1.57 to 2.10
     - 1.04 to 1.38
     - 1.94 to 2.54
   * - tuning path's pole (MHz)
     - 1593
     - 131
     - 2722
   * - stage-3 sampler margin, top band (ps)
     - 19.5
     - 23.9
     - 16.5
   * - largest trk step (%)
     - 0.54
     -
     -
   * - band 0 at vhi, 125 C and 0.735 V (GHz)
     - 2.365
     - 2.038
     - 2.705
   * - bench CPU (s)
     - 2857
     - 1962
     - 2842

The map reads in passes because the tuning path rings for several nanoseconds after a
vctl step or a heavy code step (design failures, kvco_linearity read inside the tuning
path's ringing).

Modes bench
-----------

The modes bench runs the pairs' DC sweeps for the amplitude analysis, the mode boundary
with the tails driven through transistor mirrors, the sequenced start to codes 0 and 31,
and the held-open ring with bias and split under seeds 1 to 4 at band 0's slow end and
band 31's fast end. range_mismatch counts the seeds that miss 3.0 or 4.5 GHz.

In the CI run begun at 03:09 on 2026-12-25 the frequency at band 0's slow end spread
43.51, 21.01 and 74.26 % over the seeds at tt, ss and ff, and at band 31's fast end 27.29,
15.78 and 38.00 %, while every seed stayed inside its bands. Before the range capacitors
the same bench read 13.07, 8.18 and 19.67 % and 18.48, 9.37 and 26.75 % (CI run begun at
06:18 on 2026-12-24), and the growth is not traced (pending frequency_spread). The bench
took 423, 408 and 397 CPU-s.

Buffers under mismatch
----------------------

The rbuf bench runs the ring, both buffers, dsense and comp with a fixed-seed threshold
mismatch on every device (seeds 1 to 4). Each seed's band comes from a map of its own ring
at the corner, made in one run, and the bench prints each seed's frequency at code 16 and
the ring's own ph1-to-ph5 error before the buffers. It replays the logic's calibration on
the comparator's decisions and reads quadrature and duty after trim. A seed that can't be
measured is reported with its reason, the other seeds still run, and the bench then
fails. A seed that the search refuses keeps its middle codes, so its trimmed and
untrimmed figures are equal.

A seed costs a map run from ramped supplies, a start run at its band with dwells at vtl,
vth and vmid, and an untrimmed run of 20 cycles at the middle codes, whose last point is
where every later run of the seed starts. The search then reads only the codes that it
tries, each with a 0.6 ns run that averages the sensor's mux outputs and a 0.95 ns
comparator run with the averages preset to those means, and each trim's slope is fitted
over the codes read. The trimmed run follows unless every trim kept its middle code. The
dummy dividers on ck_q and ck_3 stay in reset, so they are cut to their clocked devices
as in the loop bench. The code reads and comparator runs preset the sensor's reference
(xsense.half) to half the supply (design failures, Unsettled sensor reference in the rbuf
bench).

In the CI run begun at 03:09 on 2026-12-25 every seed was refused at every corner, and the
ring's own ph1-to-ph5 error was 3.09, 2.29 and 3.94 degrees rms at tt, ss and ff. The
buffers' input offset on the ring's swing gives more duty and skew error than the trims
reach, which the AC-coupled buffer is to address. The bench took 1066, 1140 and 1119 CPU-s.

The table below comes from own runs of 2026-12-23 on 2 cores with ``--jobs 2``, which
brought in the reduced dividers, the code reads and the reference preset. The former bench
stepped each searched trim through all 16 codes in one 10 ns run and ran each comparator
run for 1 ns. The runs were begun at 22:23:31 (tt before, commit 2f2476f, 2110.8 CPU-s),
22:53:15 (tt after, commit 0f00957, 1166.9 CPU-s), 23:04:50 (ss after, 1395.5 CPU-s),
23:18:28 (ff after, 1387.6 CPU-s) and 23:31:55 (the former bench at tt with only the
reference preset added, 1955.4 CPU-s). Other benches shared the machine (load average
about 11), and the same map deck took 57 to 80 CPU-s at tt from run to run.

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 13 11 13 16 8

   * - seed
     - run
     - band
     - quadrature untrimmed (deg)
     - quadrature (deg)
     - duty I, Q (%)
     - dtrim_i, dtrim_q, strim_q
     - CPU-s
   * - 1
     - tt before
     - 19
     - -7.16
     - -0.74
     - -2.57, -0.82
     - 4, 9, 8
     - 644
   * - 2
     - tt before
     - 14
     - -25.85
     - -25.85
     - -12.56, 0.23
     - 8, 8, 8 (refused)
     - 390
   * - 3
     - tt before
     - 17
     - 1.69
     - -4.54
     - -1.39, 0.07
     - 9, 8, 5
     - 644
   * - 4
     - tt before
     - 17
     - 1.27
     - 1.27
     - 2.61, 1.26
     - 8, 8, 8 (refused)
     - 433
   * - 1
     - tt former, reference preset
     - 19
     - -7.16
     - 1.40
     - 0.43, 0.96
     - 1, 6, 8
     - 570
   * - 2
     - tt former, reference preset
     - 14
     - -25.85
     - -25.85
     - -12.56, 0.23
     - 8, 8, 8 (refused)
     - 367
   * - 3
     - tt former, reference preset
     - 17
     - 1.69
     - -2.84
     - 0.08, 0.53
     - 7, 7, 5
     - 621
   * - 4
     - tt former, reference preset
     - 17
     - 1.27
     - 1.27
     - 2.61, 1.26
     - 8, 8, 8 (refused)
     - 397
   * - 1
     - tt after
     - 19
     - -7.14
     - -7.14
     - -5.68, -0.07
     - 8, 8, 8 (refused)
     - 201
   * - 2
     - tt after
     - 14
     - -25.83
     - -25.83
     - -12.56, 0.25
     - 8, 8, 8 (refused)
     - 202
   * - 3
     - tt after
     - 17
     - 1.70
     - -2.66
     - 0.16, 0.54
     - 7, 7, 5
     - 467
   * - 4
     - tt after
     - 17
     - 1.29
     - 1.29
     - 2.61, 1.28
     - 8, 8, 8 (refused)
     - 296
   * - 1
     - ss after
     - 23
     - -17.59
     - 0.54
     - 1.63, 1.83
     - 3, 10, 1
     - 340
   * - 2
     - ss after
     - 20
     - -27.71
     - -27.71
     - -22.11, -0.58
     - 8, 8, 8 (refused)
     - 193
   * - 3
     - ss after
     - 21
     - -1.96
     - -3.46
     - 0.23, 2.14
     - 5, 6, 2
     - 402
   * - 4
     - ss after
     - 22
     - 9.13
     - -0.74
     - 1.24, 0.49
     - 11, 7, 5
     - 461
   * - 1
     - ff after
     - 16
     - -11.70
     - -11.70
     - -7.56, -3.86
     - 8, 8, 8 (refused)
     - 289
   * - 2
     - ff after
     - 10
     - -39.00
     - -39.00
     - -12.77, 1.00
     - 8, 8, 8 (refused)
     - 269
   * - 3
     - ff after
     - 12
     - 7.29
     - -4.32
     - 0.54, 0.90
     - 9, 7, 3
     - 531
   * - 4
     - ff after
     - 12
     - -0.43
     - -0.43
     - 2.17, 2.83
     - 8, 8, 8 (refused)
     - 298

Cutting the dummy dividers moved the untrimmed figures by at most 0.02 degrees and
0.02 %. With the reference preset, seeds 2, 3 and 4 made the same searches trial for trial
before and after the cuts, and seed 3's trimmed figures differ by 0.18 degrees and 0.08 %
because its trimmed run now starts from the untrimmed run's last point. The code reads
agree with the stepped reads within 5.2 mV. Seed 1 parts at dtrim_i's code 1, where the
sensor reads 0.45 mV after the cuts and 0.52 mV before, so close to the comparator's own
threshold that it decided the other way, and the search ends on code 0 and is refused.

The bench still takes more than twice its 9 CPU-minutes a corner. The map, start and
untrimmed runs cost 140 to 220 CPU-s a seed, and a seed that calibrates needs 12 to 18
comparator runs of 7 to 10 CPU-s each, beside as many code reads of 4 to 7 CPU-s. At that
rate ``make mismatch`` (seeds 1 to 20) needs one to three CPU-hours a corner, and it has
not been run.

Counter behind div2
-------------------

hcount is described in the logic document (Control logic, The core's ripple counter).
``make count`` runs it behind div2 at the corner's top and bottom ck_half rates from the
tile data's band map and checks every count against the ck_half edges that the gate let
through. A third deck drives ck_half from a source, counts two windows and stops the clock
for 1 us after each, high after the first and low after the second, and every bit must
keep its count through the whole stop.

``make count`` ran on branch s7-sdff on 2026-12-23, and the whole bench ran again at tt on
2026-12-24. Every count equalled the ck_half edges that the gate let through, and no bit
left its rail by more than the figure below during either stop.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 14 12 10 24

   * - corner
     - ck_half top / bottom (GHz)
     - counts at the top rate
     - counts at the bottom rate
     - held, clock high / low
     - off the rail
     - runs begun
   * - tt
     - 3.468 / 1.157
     - 100, 31
     - 24, 15
     - 100 / 45
     - 0.5 mV
     - 23:32, 23:36, whole bench 04:09 on 2026-12-24
   * - ss (125 C)
     - 2.882 / 1.132
     - 100, 31
     - 24, 15
     - 100 / 45
     - 0.8 mV
     - 23:05
   * - ff
     - 4.268 / 1.149
     - 100, 31
     - 24, 15
     - 100 / 45
     - 0.4 mV
     - 23:05, hold 23:14

ss ran the whole bench on commit 61e8678, whose hold deck drives count_rstn and count_run
through kit buffers at a 10 ps step limit (1607 CPU-s, of which the hold took 1270). ff's
rate decks ran in the same bench, where its hold deck lost the step, and the bottom-rate
deck ran under gear after trap lost it. ff's hold then ran alone on the present deck
(commit 7389069, 5 ps limit, 2332 CPU-s). tt's rate decks ran alone on d141d33, and its
hold lost the step at 10 ps on both decks (design failures, Counter bench step limits).
The whole bench then ran at tt on commit ac3f5f1 (branch s9-count) at the 5 ps limit
under trap, with the same counts at both rates and both stops held, in 3219 CPU-s, of
which the hold took 2765.

``make count-core`` checks hcount in the whole core with div2 on cml2cmos's edges. It
ran on the code of commit 938e46d (branch s9-count), begun at 03:09, 03:16 and 03:23 on
2026-12-24 at tt, ss and ff. Each deck counts one 10 ns window of count_run, held open at
band 31 with vctl at vlo (top) and at band 0 with vctl at vhi (bottom), at a 5 ps step
limit (4 ps at ff). Every read count equalled the ck_half rising edges that the gate let
through and the edges of the counter's gated clock, and the gate had closed 1.2 to 2.1 ns
before the read. The 10 ns windows toggle bits 0 to 5 only (pending count_bench_drive).

.. list-table::
   :header-rows: 1
   :widths: 10 22 10 22 10 22

   * - corner
     - top: ck_i / ck_half (GHz)
     - top count
     - bottom: ck_i / ck_half (GHz)
     - bottom count
     - CPU-s (top + bottom)
   * - tt
     - 7.577 / 3.788
     - 38
     - 2.254 / 1.127
     - 12
     - 190.5 + 167.9
   * - ss
     - 5.953 / 2.976
     - 30
     - 2.084 / 1.042
     - 11
     - 188.8 + 202.4
   * - ff
     - 9.497 / 4.748
     - 47
     - 2.446 / 1.223
     - 13
     - 279.7 + 253.8
