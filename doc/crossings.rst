Crossings of the ranges
=======================

The sign-off corners move process, supply, temperature and the passives together: ss is
slow, hot and at low supply with R and C 20 % high, and ff the opposite. A block can
still fail where the ranges cross, so ``make crossings`` runs each block's shortest bench
at four more points, once and outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models
     - Temperature
     - Supply
     - rfac, cfac
   * - slow_cold
     - ss
     - -40 C
     - 0.665 V
     - 1.0
   * - fast_hot
     - ff
     - 125 C
     - 0.665 V
     - 1.0
   * - ss_low_passives
     - ss
     - 125 C
     - 0.665 V
     - 0.8
   * - ff_high_passives
     - ff
     - -40 C
     - 0.735 V
     - 1.2

The benches are the block benches outside sign-off (pump with the pfd, bias with modedet,
the dividers, and the output path of cml2cmos, comp and dsense). The two runs below also
held a ring check of the ring alone on an ideal 20 uA ibr, which missed how ibr itself
moves at a crossing. The ring's span (below) has replaced it.

Ring span
---------

``make span`` runs the core held open as the ring bench does, with the bias block's own
ibr and trk at 32, at -40 and 125 C and at 0.665 and 0.735 V, each with the models and
passives of tt, ss and ff. It reads bands 0 and 31 at vlo, vmid and vhi, and a point is
covered when band 0 at vhi reaches 3.0 GHz and band 31 at vlo reaches 4.5 GHz, both in
the fast mode. The bands overlap by far more than 20 % of a step at every sign-off corner,
so a covered point has a band that brackets every target between the two.

The run begun at 01:48 on 2026-12-25 (commit 8715b07) covered every point and held the
fast mode at every read. Its point at ff, -40 C and 0.665 V stopped with its device models
unknown to ngspice, while three other runs rewrote ``.spiceinit`` in the same folder
(design failures, Models lost in a shared run folder). An own rerun of that point (begun
at 02:27, same tree) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Temperature, supply
     - tt: band 0 at vhi, band 31 at vlo (GHz)
     - ss
     - ff
   * - -40 C, 0.665 V
     - 1.393, 5.895
     - 1.250, 5.267
     - 1.551, 6.580
   * - -40 C, 0.735 V
     - 1.612, 6.643
     - 1.446, 5.942
     - 1.791, 7.412
   * - 125 C, 0.665 V
     - 2.081, 5.877
     - 1.782, 5.131
     - 2.394, 6.646
   * - 125 C, 0.735 V
     - 2.368, 6.694
     - 2.042, 5.885
     - 2.707, 7.522

Band 0's slow end is highest at ff, 125 C and 0.735 V, where the ring bench reads it for
the row range_low_hot_high, and band 31's fast end is lowest at ss, 125 C and 0.665 V,
the sign-off ss corner itself.

The first run began at 23:30 on 2026-12-22 on the tree with the tracking trim and ended
at about 01:10, at a low priority beside two CI runs. Of its 20 runs, two failed: the
dividers' ratio run at fast_hot hit the 60-minute safety time-out while it was starved of
CPU, so its divide ratios were not read there (div2's toggle rate was), and the ring
check at ff_high_passives lost its operating point at code 31 (below).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - ss_low_passives
     - ff_high_passives
   * - ring, code 0 at 0.60 vdd (GHz)
     - 2.817
     - 2.579
     - 2.338
     - 2.939
   * - ring, code 31 at 0.30 vdd (GHz)
     - 7.709
     - 6.493
     - 5.776
     - 8.762
   * - ring, I-to-Q lag at every point (degrees)
     - -90.0
     - -90.0
     - -90.0
     - -90.0 (code 31 at 0.60 vdd did not start)
   * - pump, up/dn mismatch over the window (%)
     - 0.56
     - 3.65
     - 2.31
     - 0.45
   * - pump, Icp at vmid and code 25 (uA)
     - 48.1
     - 51.8
     - 49.6
     - 51.0
   * - pump, dead zone (ps)
     - 0
     - 0
     - 0
     - 0
   * - bias, ibr (uA)
     - 15.96
     - 26.40
     - 29.22
     - 13.38
   * - bias, start-ups that reach 80 % of every output with bgood high, of 4
     - 0
     - 4
     - 4
     - 0
   * - modedet, fast, forward slow and backward slow phases at 4.5 GHz
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
   * - div2, highest toggle rate (GHz)
     - 13
     - 16
     - 11
     - 20
   * - cml2cmos, duty and out-to-outb skew at middle codes
     - 49.4 %, 1.3 ps
     - 50.4 %, -1.0 ps
     - 48.0 %, 4.5 ps
     - 50.1 %, -0.2 ps
   * - cml2cmos, duty trim low and high (%)
     - 8.3, 7.6
     - 6.4, 7.2
     - 14.9, 11.6
     - 4.2, 5.4
   * - cml2cmos, skew trim early and late (degrees)
     - 10.2, 7.6
     - 12.9, 9.9
     - 8.4, 6.3
     - 12.7, 10.8
   * - dsense, null (degrees)
     - 0.11
     - 0.11
     - 0.13
     - 0.10

Findings
--------

Slow and cold, the bias block gives 15.96 uA of ibr against its 20 uA target, and at ff
with the passives 20 % high only 13.38 uA. Both are under the bias bench's 80 % start-up
criterion, so their start-ups read as failed although the block does start. With the
passives 20 % low at ss, ibr rises to 29.2 uA, about as 1/R. The ring's frequency
follows ibr at about the 0.6th power, so the ring runs about 12 % slow at the first two
points and about 25 % fast at the third, beyond what the ring check (on an ideal 20 uA)
shows. The band search absorbs a fixed shift, but a spread of ibr from 13.4 to 29.2 uA
over the crossings is far wider than the tracking trim's 12 % of frequency holds at a
fixed band, and it is on the pending list.

At ff with the passives high, the duty trim reaches only 4.2 % low and 5.4 % high, short
of the 5 % either way that the buffer is drawn for, because the lower ibb leaves less
current for the trim. At ss with the passives low, the buffer sits at 48.0 % duty with
4.5 ps of skew at its middle codes, as at ss itself.

At ff with the passives high, the ring check at code 31 and vctl at 0.60 vdd did not
start, because the split with its trk stage has no DC operating point at ff (the same
fault as on the pending list). The sign-off benches start the split from ramped
supplies, which the ring check does not.

Everything else stays within its block's budget at these crossings: the pump's up/dn
mismatch is under 5 %, modedet reads every phase case right, div2 toggles above 9.5 GHz,
and the skew trim keeps its range.

Second run
----------

The second run began at 14:18 on 2026-12-23 on the tree with the core's own flip-flop in
pfd, div69 and modedet (commit ab770b6), at a low priority beside other simulations, and
ended before 14:45. Of its 20 runs, one failed: the bias bench at ff_high_passives lost
the time step in its 20 ns start-up run (ngspice's "Timestep too small"), so ibr, the
start-ups and modedet's phase cases have no figure there. The cause was not traced. In
the first run the same bench ran through, and the bias bench carries modedet, which now
runs on the new flip-flop.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - ss_low_passives
     - ff_high_passives
   * - ring, code 0 at 0.60 vdd (GHz)
     - 2.296
     - 2.284
     - 2.171
     - 2.173
   * - ring, code 31 at 0.30 vdd (GHz)
     - 7.255
     - 6.087
     - 5.582
     - 8.266
   * - ring, I-to-Q lag at every point (degrees)
     - -90.0
     - -90.0
     - -90.0
     - -90.0
   * - pump, up/dn mismatch over the window (%)
     - 0.56
     - 3.65
     - 2.31
     - 0.45
   * - pump, Icp up at vmid (uA)
     - 48.1
     - 51.8
     - 49.6
     - 51.0
   * - pump, dead zone (ps)
     - 0
     - 0
     - 0
     - 0
   * - bias, ibr (uA)
     - 15.96
     - 26.40
     - 29.22
     - failed
   * - bias, start-ups that reach 80 % of every output with bgood high, of 4
     - 0
     - 4
     - 4
     - failed
   * - modedet, fast, forward slow and backward slow phases at 4.5 GHz
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - failed
   * - div69, every ratio at the top rate
     - yes
     - yes
     - yes
     - yes
   * - div2, highest toggle rate (GHz)
     - 13
     - 16
     - 11
     - 20
   * - cml2cmos, duty and out-to-outb skew at middle codes
     - 48.2 %, 1.5 ps
     - 47.7 %, 2.0 ps
     - 42.6 %, 6.7 ps
     - 48.1 %, 2.6 ps
   * - cml2cmos, duty trim low and high (%)
     - 24.6, 26.5
     - 23.5, 26.4
     - 38.4, 39.8
     - 11.7, 13.2
   * - cml2cmos, skew trim early and late (degrees)
     - 10.8, 7.6
     - 13.7, 10.1
     - 6.4, 4.9
     - 15.5, 12.3
   * - dsense, skew null (degrees)
     - -0.22
     - -0.13
     - -0.26
     - -0.08

The ring check now reaches code 31 at 0.60 vdd at ff_high_passives, which did not start
in the first run. The buffer's trims are the present larger ones, which reach 11.7 % of
duty or more at every crossing. At ss with the passives low the buffer sits at 42.6 %
duty with 6.7 ps of skew at its middle codes, and the bias block's ibr of 15.96 uA slow
and cold still misses the bias bench's 80 % criterion, as in the first run. The ibr
spread and the bias bench's failure at ff_high_passives stay on the pending list. The
ring check and the buffer bench run on an ideal 20 uA, so the ibr spread does not reach
their figures.
