Control logic
=============

``ondaq_ctrl`` brings the tile up from reset to a locked and calibrated clock, and keeps
it there. It runs on the 250 MHz reference and is written in SystemVerilog under
``rtl/``, one module a file. Every code that reaches the analog core comes from a flop,
and every input from the core passes two flops before it is used. ck_div is the one fast
input: a 4-bit counter runs on it and is handed over as a Gray code, so a sample taken
while it moves is off by one count at most. The ck_div domain must be timed at 1.3 ns,
because the top band at ff with N = 12 divides down to that period.

Start-up sequence
-----------------

After reset the sequencer sets ``en``, waits for ``bgood`` and 8 more cycles, releases
the dividers (``rstn``) and starts the band search. The ring starts at band 0, and every
upward band move is made one code per 8 cycles, which keeps the ring in the fast mode.
Downward moves are made at once.

The band search holds vctl at vmid (``frc`` = 10) and trk at 32. A first 64-cycle count
of ck_div is taken at code 8, and a binary search on 64-cycle counts then finds the
highest band that runs at or below N x 250 MHz (64 counts). The code above it is taken
instead when both were counted and its count is nearer 64. Two 512-cycle counts of
ck_half (div2's output, N/2 times ck_div's rate) with vctl forced to vlo and to vhi then
check that the band brackets the target (256 x N counts or more at vlo, 256 x N or fewer
at vhi). ck_half is too fast for the logic, so a ripple counter in the core counts it (see
The core's ripple counter below). A band whose fast end falls short moves one code
up, and a band whose slow end is above the target moves one code down, and the check is
repeated. When the moves reverse, or reach code 0 or the top code, no band brackets the
target, and the search stops with ``band_fail`` and vctl held at vmid.

While ``frc`` forces vctl, ``hold`` keeps both flip-flops of the pfd in reset, so up and dn
stay low and the pump is off. The dividers already run during the search, and a pump left
running on ck_div would push its current through the string's Thevenin resistance and close
the loop through it, pulling every count towards the target. ``hold`` comes from its own
flop in the sequencer and is high exactly while ``frc`` is not 00.

A forced vctl reaches its tap through the string's Thevenin resistance Rth plus R1 into C1,
so it settles with (Rth + R1) C1. Rth = x (1 - x) rstring at the tap's share x of vdd
(0.30, 0.45 and 0.60). A count therefore waits FORCE_SETTLE = 64 cycles (256 ns) after
``frc`` moves, and the first probe after a start waits as long, because at a restart the
core's ``frc`` comes to vmid from 00. Band moves alone wait SETTLE = 16 cycles. The wait
assumes a stiff string, whose Rth is small against R1 (20 kohm). vctl then follows the tap
at once apart from the share Rth/(Rth + R1) of the step, which settles with a time constant
near R1 C1 (190 ns at tt).

Counting ck_half keeps the bracket check fine at 512 cycles. One edge in 256 x N counts
(3072 to 4608) is 0.03 % or less, where a 512-cycle count of ck_div would resolve only
0.2 %. The two reads add 10 cycles (40 ns) to the search. No register carries the counts,
so their difference is not kept once the check is done.

The search leaves icp alone. The pump mirrors the ring's whole reference current, taken
after the fine current, so Icp already follows the ring and the loop gain Icp R1 Kvco /
(2 pi N) holds to first order over N, band, trk and temperature. icp[4:0] trims the
mirror ratio, Icp = 4.59 x ibcp x (48 + icp)/64, so code 16 is the plain ratio and one code
is 1.6 %. The code comes from the ICP register (reset 16) in automatic mode too, so
software can still set the ratio trim, for example from a measurement at bring-up.

We tried trimming icp from the two counts and dropped it. Their difference measures
Kvco, which goes as 1/I (Kvco ~ 0.63 f g_vi / I), while the logic can't see the pump's
current and had to take the nominal ibcp for it. A trim computed that way puts the ring
current's own error back into the loop gain, which then comes out as the target times the
actual ibcp over the nominal one. ibr alone spans 13.4 to 29.2 uA over the crossings of
the ranges, and code 16 alone cancels it. In the logic bench run begun at 18:46 on
commit ac27033 of branch s6-logic the counts asked for codes far below 0 at tt and ff.

The sequencer then releases the loop (``frc`` = 00). Lock is declared when the ck_div
count over a 256-cycle window is within one of 256. From then on the difference keeps
running without being cleared, and lock drops when it has moved more than one count
from its value at lock, which catches a loop that slips one cycle in every 455 (SR4).
After the first lock the outputs are calibrated, and tracking runs for as long as the
loop stays locked.

Loss of lock, no lock within 16 windows after release, and a write of NDIV each set
``lol`` and start the search again, the first two only when CTRL.relock is set. A write
of CTRL.run to 0 turns the tile off and clears the band cap, and a 1 starts from the
beginning.

Mode jumps
~~~~~~~~~~

A mode jump is taken when the synchronised ``mode`` is 1 at any time during the search,
or when a higher code counts no more than a lower one. Every count is checked against the
highest code so far that counted at or below the target and the lowest code that counted
above it. The first count at code 8 is there because a jump below the first probe (16)
would otherwise leave every later count rising with the code. A jump sends the band to 0
at once, caps the top code one below the code that jumped, adds one to JUMPS and starts
the search again. The cap holds until CTRL.run is cleared.

Tracking
~~~~~~~~

While locked, the two vctl comparators are read once every 1024 cycles. ``vctl_hi``
(vctl above vth) means the ring runs fast for its trim, so trk steps one code down, and
``vctl_lo`` steps it one code up. This is the sign for a ring whose frequency rises with
trk, which is the parameter ``RISES`` of ``track``. A step asked for at 0 or 63 sets
``track_rail``.

icp is not moved by tracking. The pump's mirror takes the ring's current after the trk
trim and the fine current, so Icp follows trk by itself (DR25).

The core's ripple counter
~~~~~~~~~~~~~~~~~~~~~~~~~

The counter (leaf ``hcount``) sits in the analog core beside div2 and is built of
``sdff``, a static master-slave flip-flop of our own with an asynchronous reset. The TSPC
``dff`` of the other leaves can't be used here, because a counter stage holds its state
for up to a microsecond and the dff's input node leaks away at 125 C. Its enable comes
from the logic and is taken into the ck_half domain by two ``sdff`` on ck_half's rising
edge, then a third ``sdff`` on its falling edge (clocked by an inverted ck_half). The
third one's q gates ck_half through a NAND and an inverter, so the gated clock can only
open or close while ck_half is low and no runt pulse reaches the counter. The counter
itself is 14 ``sdff`` in toggle connection (d from qb), the first
clocked by the gated ck_half and each next one by the previous stage's qb, so q of the
14 stages is the count, LSB first. ``count_rstn`` drives rstn of every one of the 17 flops.
The top of 16383 edges in 2.048 us is a ring at 16 GHz, far above any band.

In the core netlist the counter hangs on ck_half beside div69, with ``count_run``,
``count_rstn`` and ``half_count[13:0]`` as core ports, so div2 drives its load in every
core run. The loop and model benches hold it cleared and stopped (both controls low), and
the loop bench's held-open probes, which reduce the dividers to their clock loads, leave
it out.
``make count`` runs the leaf alone on ideal drives, including the 1 us holds with ck_half
stopped. ``make count-core`` checks it in the whole core: div2 runs on cml2cmos's edges,
kit inverters drive the two controls as the logic's cells would, and one 10 ns window of
``count_run`` is counted at band 31 with vctl at vlo and at band 0 with vctl at vhi, the
corner's top and bottom rates. The read count must equal the ck_half rising edges that the
gate let through.

.. list-table::
   :header-rows: 1
   :widths: 14 8 50

   * - Signal
     - Dir
     - Function
   * - ck_half
     - in
     - div2's q, the clock div69 takes
   * - count_run
     - in
     - from the logic: counts while high
   * - count_rstn
     - in
     - from the logic: every flop at 0 while low
   * - half_count[13:0]
     - out
     - the count, read by the logic through a two-flop synchroniser

The logic clears the counter until the count state starts, raises ``count_run`` one
cycle later for exactly 512 reference cycles, and reads the count 5 cycles after it
falls, while ``count_rstn`` stays high. By then the gate has closed (at most 2.5 ck_half
periods, 2.2 ns at the slowest band of ss) and the ripple has settled, so the value
passes the synchroniser without moving. The enable's synchroniser delays the start and
the stop alike, so each count is good to one edge. The release of ``count_rstn`` can't
upset a flop, because with ``count_run`` low no stage has a clock edge or a changing d.

Output calibration
~~~~~~~~~~~~~~~~~~

Duty of I (``sel`` = 00, dtrimi), duty of Q (01, dtrimq) and the skew of Q against I
(10, strimq) are calibrated in that order. strimi stays at 8. Each trim gets two 4-bit
successive-approximation searches, the first with ``chop`` at 0 and the second at 1, and
takes their mean, rounded up on a half. Each decision waits 16 cycles after a code
change, then holds ``cmpclk`` high for 4 cycles and reads ``cmpout``. A higher dtrim
shortens the high time and lowers vsp - vsn, so for the duty trims a ``cmpout`` of 1 with
chop at 0 (or 0 with chop at 1) keeps the bit. A higher strim delays Q and raises vsp - vsn,
so for the skew trim a 0 with chop at 0 keeps it (parameter ``RAISE`` of outcal).
A search that ends on code 0 or 15 refuses the calibration: ``cal_refused`` is set, the
remaining searches are skipped and every trim returns to 8. Loss of lock during the
calibration also returns the trims to 8, and the calibration runs again after relock.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 50

   * - Port
     - Dir
     - Function
   * - clk, rst_n
     - in
     - 250 MHz reference, asynchronous reset (low)
   * - psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - in
     - APB3, one register per address
   * - prdata[7:0], pready, pslverr
     - out
     - APB3 (no wait states)
   * - ck_div
     - in
     - divided ring clock
   * - half_count[13:0]
     - in
     - the core's ripple counter on ck_half
   * - bgood, mode, cmpout, vctl_lo, vctl_hi
     - in
     - bias ready, modedet, comp on dsense, vctl below vtl, vctl above vth
   * - en, rstn
     - out
     - bias enable, divider reset (low)
   * - band[4:0], trk[5:0], icp[4:0]
     - out
     - band code, drift trim, pump ratio trim (1 + (icp - 16)/64) from ICP
   * - frc[1:0]
     - out
     - 00 loop, 01 vctl at vlo, 10 at vmid, 11 at vhi
   * - hold
     - out
     - pfd's flip-flops in reset, high exactly while frc is not 00
   * - count_run, count_rstn
     - out
     - ripple counter's enable and clear (low)
   * - msel[1:0]
     - out
     - div69 ratio 6 + msel, so N = 2 x (6 + msel)
   * - dtrimi, strimi, dtrimq, strimq [3:0]
     - out
     - buffer trims, middle code 8
   * - sel[1:0], chop, cmpclk
     - out
     - dsense selection and chop, comparator clock

Registers
---------

Writes to a read-only or unknown address, and NDIV values other than 12, 14, 16 and 18,
are refused with PSLVERR and change nothing. N = 15 cannot be set, because div2 ahead of
div69 gives only even ratios.

.. list-table::
   :header-rows: 1
   :widths: 6 12 6 10 50

   * - Addr
     - Name
     - Access
     - Reset
     - Content
   * - 0x0
     - CTRL
     - rw
     - 0x0F
     - bit 0 run, 1 relock, 2 calibrate, 3 tracking, 4 manual
   * - 0x1
     - NDIV
     - rw
     - 18
     - N; a write restarts the search
   * - 0x2
     - BAND
     - rw
     - 0
     - reads the band driven; the written value drives it in manual mode
   * - 0x3
     - ICP
     - rw
     - 16
     - icp in every mode
   * - 0x4
     - TRK
     - rw
     - 32
     - as BAND, for trk
   * - 0x5 to 0x7
     - TRIM_DI, TRIM_DQ, TRIM_SQ
     - rw
     - 8
     - as BAND, for dtrimi, dtrimq and strimq
   * - 0x8
     - STATUS
     - r, w1c
     - 0
     - bit 0 lock, 1 lol, 2 band_done, 3 band_fail, 4 cal_done, 5 cal_refused,
       6 mode_jump, 7 track_rail; a 1 written clears lol, mode_jump or track_rail
   * - 0x9
     - JUMPS
     - r
     - 0
     - mode jumps counted, saturating at 255
   * - 0xA
     - BANDMAX
     - rw
     - 31
     - top band code that the search may use
   * - 0xB
     - ID
     - r
     - 0xD7
     - identification

In manual mode (CTRL.manual) the sequencer skips the search, the calibration and
tracking, and BAND, TRK and the trims drive the tile, as ICP always does. The band still
rises one code per 8 cycles.

Verification
------------

The logic bench (``python3 -u -m ondaq.bench_logic``, the ``logic`` bench of sign-off)
builds ``tests/logic/tb_top.sv`` on Icarus and runs the cocotb cases of
``tests/logic/ctrl_cases.py``, then the reset test and the measurement tests, and prints
``failures``. In the testbench a behavioural oscillator makes ck_div, and cocotb sets its
half period once a reference cycle from the tile model in ``ondaq/tile.py``. The tile
model carries vctl through the sampled loop of ``ondaq/model.py`` once the loop is
released, and its passive spread is each corner's. While ``frc`` forces vctl, the tile
drives it from the tap through Rth, with rstring and the tap shares read from the
``.param`` line of ``xschem/bias.sch`` and R1, C1 and C2 from ``xschem/lpf.sch``. If
``hold`` is low meanwhile, the tile also runs the pump on ck_div into the string through the
sampled loop. ``Tile(exact_forcing=True)`` puts vctl on the tap at once instead, for
comparison. ``--force-settle CYCLES`` builds the bench with another FORCE_SETTLE and
``--hold-low`` shows the tile hold low whatever the RTL drives. Both are for comparison runs
with ``--case`` only.

The tile model reads its figures from ``tests/cases/tile_gains.json``, which ``make
tile-data`` generates from one ring bench run and one model bench run at each of tt, ss
and ff, and from the crossing maps of ``make crossing-map``. The file's first field gives the command, and its list of runs names each run's
bench, corner, start time and commit. The generator refuses a run begun on a modified
tree, a map with a code out of the fast mode and a corner without both runs. The ring
bench writes ``ring_results.json`` in its run folder and gives the supply, vlo to vhi,
every band's frequency at vlo, vmid and vhi, and the frequency of the N = 18 band against
trk. Between vlo, vmid and vhi the tuning is taken as straight, and every band follows the
same trk curve. The model bench writes ``model_results.json`` and gives the pump's current,
and the band, icp code, vctl and local Kvco at N = 12, 14, 16 and 18. ``make crossing-map
CORNER=ff`` runs the ring bench's map alone at 125 C and 0.735 V, the fastest end of the
temperature and supply ranges, and writes ``crossing_results.json``, which becomes the
crossing ``ff_hot_high``. A crossing keeps its corner's trk curve, pump and passives,
since those were not run there. A run of the
self-biased pump gives its unit as ``icp_unit_ua`` (Icp = unit x (48 + icp) at trk 32 and
vmid), and the tile scales it by the ring's current against the search's, taken from the
map and the trk curve through f ~ I^0.63, so it follows trk and vctl as the mirror does.
The file in the tree still holds runs of the former pump, which give ``icp_per_code_ua``
(Icp = icp x unit), and until runs of the self-biased pump replace them the tile takes
that pump's current at code 16 as the middle of the ratio. The trk slew
and the slow mode's 0.75 of the fast frequency are design values kept in
``ondaq/tile.py``. The sensor's gains there are still those of the former dsense (2 vdd a
unit of duty, and 10 % of duty and 16 degrees over the 16 trim codes). dsense now reads a
clock against vdd/2, which gives vdd a unit, and the outbuf bench at tt read 0.684 V a unit
and 7.89 mV a degree of skew, with the trims moving duty from 69.4 to 28.7 % and the delay
from 79.9 to 93.8 ps over codes 0 to 15 (own run of 2026-12-23 begun at 13:08, ``make
outbuf``). No run hands these to the tile yet, so the sensor is left as it was. To take new
runs, run the two benches at the three corners into ``build/runs/ring_CORNER`` and
``build/runs/model_CORNER`` and the crossing map into ``build/runs/crossing_ff``, or name
the folders with ``TILE_RUNS``, then run ``make
tile-data`` and commit the file. The reset
test (``tests/logic/reset_tb.sv``) fails on any output that is unknown or floating, in
reset with the analog inputs unknown, for about 290 cycles after it with a bus read of
every address, and when reset is asserted again. The bench also synthesises ``rtl/`` with
Yosys (``read_slang``, ``synth``, ``check -assert``).

Every case also checks that the band never rises by more than one code in 8 cycles, and
that no comparator decision is taken on a sensor still settling. A case named in
``tests/logic/listed_misses`` with its reason is printed as a listed miss and not counted
in ``failures``, and the bench fails if such a case passes or does not run. Today that
is mode_jump_counts (design failures, Mode jump unseen by the counts on the slower map).

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - Case
     - Checks
   * - cold_start_CORNER_nN
     - Lock from reset at tt, ss and ff with N = 12, 14, 16 and 18, a band that
       brackets the target, icp at 16 from reset to lock and ICP reading 16, lock held and
       calibration done
   * - cold_start_ff_hot_high_n12
     - The same at N = 12 on ff's map at 125 C and 0.735 V, where band 0 alone reaches
       3.0 GHz
   * - forced_counts_on_taps_CORNER
     - Lock from reset at tt, ss and ff with N = 18, the pump driving the string whenever
       hold is low: every probe count within 1.5 edges and every bracket count within 2 edges
       of the count with vctl on its tap, band_done, no mode jump, a bracketing band
   * - forced_settle_ss_n12
     - The same at ss with N = 12 and the pump kept out of the string, so that the settling
       through the string is judged alone
   * - odd_ndiv_refused
     - NDIV = 15 and a write of ID refused with PSLVERR
   * - calibration_refused
     - I duty 6 % high: cal_refused, trims at 8, lock held
   * - dsense_offset_plus_2sigma, dsense_offset_minus_2sigma
     - comp offset of +-30 mV: every code within one of the ideal
   * - mode_jump_modedet, mode_jump_counts
     - slow mode from the first probe above the band for 4.5 GHz at tt, seen by modedet or
       by the counts alone: JUMPS counted, lock on a band below it in the fast mode
   * - ndiv_write_in_lock
     - NDIV 16 to 18 in lock: lock drops within 256 cycles and returns at 4.5 GHz (DR9)
   * - slow_slip
     - ring held 0.22 % low after lock: lock drops, lol, search again (SR4)
   * - held_off_never_locks
     - ring held 2 % off: lock never asserted in 9000 cycles (DR9)
   * - unbracketed_band_steps
     - the band for 4.5 GHz kept by the binary search but 0.2 % short of it at vlo: bracket
       checks on that band and then the one above, lock on the one above (SR5)
   * - unbracketed_gap_fails, bandmax_below_target_fails
     - no band brackets the target: band_fail, vctl at vmid
   * - drift_held_by_track
     - 7 % drift over 25000 cycles with both comparators 42 mV (2 sigma) into the window: lock held,
       vctl within vlo to vhi, no track_rail, trk risen and icp held at 16 while the
       pump's current follows trk (DR11, DR19, DR25)
   * - manual_codes
     - CTRL.manual with written band, icp and trims: lock on them, no search or calibration,
       lol cleared by writing 1
   * - icp_written_in_automatic_mode
     - ICP written as 20 after reset: icp at 20 through the search, lock and calibration,
       and ICP reading 20
   * - run_cleared_and_set
     - CTRL.run at 0 in lock turns the tile off (en, rstn and band at 0, vctl at vmid), and
       at 1 it locks and calibrates again
   * - outcal_against_replay
     - six seeded sensors (duty within 3.5 %, skew within 6 degrees, comp offset of 15 mV
       sigma): the codes and refusals of outcal equal those of the replay in
       ``ondaq/search.py``

Results
-------

Every case passed in an own run of the logic bench on 2026-12-23, begun at 18:57 on
commit 3dcbe51 of branch s6-logic (``python3 -u -m ondaq.bench_logic`` into
``build/runs/logic2``, 32 cases, 0 failures, 90 CPU-s). The tile data came from the ring
bench runs begun at 12:18 (commit 0ae5ef7) and the model bench runs begun at 14:02
(commit b7cb487), at tt, ss and ff, so the ring is the one with the fine PMOS and the pump
the former one, taken at its code 16. The figures come from the RTL around the tile
model, not from transistors. icp stayed at 16 in every cold start, and the loop gain and
bandwidth are the model's at that code and the band's Kvco over vlo to vhi.

.. list-table::
   :header-rows: 1
   :widths: 8 6 6 10 10 12 10

   * - Corner
     - N
     - Band
     - Spread (edges)
     - Lock (us)
     - Loop gain (MHz)
     - BW (MHz)
   * - tt
     - 12
     - 7
     - 366
     - 8.01
     - 14.38
     - 21.32
   * - tt
     - 18
     - 18
     - 431
     - 8.20
     - 11.27
     - 15.95
   * - ss
     - 12
     - 10
     - 159
     - 8.08
     - 6.30
     - 8.43
   * - ss
     - 18
     - 23
     - 203
     - 8.24
     - 5.37
     - 7.05
   * - ff
     - 12
     - 4
     - 825
     - 8.01
     - 31.57
     - 57.91
   * - ff
     - 18
     - 14
     - 913
     - 8.11
     - 23.30
     - 38.95

That ring's Kvco is two to three times the current-mode design's, and the former pump
does not follow the ring's current, so these loop gains say nothing yet about the
self-biased loop. They will once the tile data is generated from runs of the self-biased
pump and the current-mode ring.

In the same run the mode jump cases put the ring into the slow mode from band 24, the
first probe above band 18, and both locked on band 18. The NDIV write dropped lock 4
cycles after it and relocked 7.73 us later, and the 0.22 % slip dropped lock 480 cycles
after it began. Over the 7 % drift at tt, trk moved from 33 to 49 with vctl between 0.303
and 0.311 V, icp stayed at 16, and the pump's current followed the ring's from 32.0 to
35.9 uA. With both comparators 42 mV into the window, trk changed 16 times in the samples
seen (one every 256 cycles) and never turned back. With ICP written as 20 after reset the
tile locked on band 18 and calibrated with icp at 20 throughout.
