Loop model
==========

The loop model (``ondaq/model.py``) follows the PLL once a reference cycle, as the
tri-state PFD sees it. Each reference edge leaves a charge of Icp times the phase error on
the filter, and the ring integrates vctl until the next ck_div edge. The model bench
(``ondaq/bench_model.py``) takes every gain from block runs made in the same run at the
same corner, and prints bandwidth, peaking, jitter and lock from reset.

Sampled loop
------------

A unit charge put on the filter at t = 0 moves vctl by ::

    v(t) = 1/Ctot + C1/(Ctot C2) exp(-t/tau),  with Ctot = C1 + C2 and tau = R1 C1 C2 / Ctot,

and so moves the ring's count by ``|Kvco|`` g(t), where g is the integral of v. The ck_div edge
k cycles later therefore moves by ``|Kvco|`` Icp g(kT - t_div) / (N f_ref), and the open loop
is the sum of those samples ::

    G(z) = Icp |Kvco| / (N f_ref) * sum over k >= 1 of g(kT - t_div) z^-k.

This z-transform is exact for charge packets, so the lag of sampling once a cycle (the
half-period lag of a sample-and-hold) is in it. The closed loop is H = G/(1 + G). The
bandwidth is where ``|H|`` on the unit circle falls 3 dB below 1, and the peaking is the largest
``|H|`` in dB. At 250 MHz the sampled loop is about 10 % wider than the continuous
approximation Icp ``|Kvco|`` Z(s)/(N s), and a little more peaked (the model's tests check both).

bandsearch counts ck_half through the core's ripple counter over 512 reference cycles,
with vctl forced to vlo and to vhi, and checks the band's bracket on the two counts. Their
difference is 512 (f_vlo - f_vhi) / (2 f_ref) (``model.half_spread``), which the model
bench prints as ``half_spread_nN`` at each N. Each count is good to one edge, so the
difference is good to two, and ``kvco_count_err_nN_pct`` gives that share of it. For
example, 1 GHz/V over a 0.2 V window spreads 205 edges, which is good to 1 %. A count of
ck_div would spread N/2 times less (9 times at N = 18). Longer counts would take the
search past the 10 us of the stretch row. The counts do not set icp, which bandsearch
leaves at the ICP register's code 16.

div2 followed by div69 gives even N only, so the bench judges N = 12, 14, 16 and 18.

Bandwidth over the tracking window
----------------------------------

Once locked, tracking holds vctl between vtl and vth, and vctl can sit anywhere in that
window as the temperature moves. The loop's gain is the local slope of the tuning curve,
and the curve bends, so the model bench judges the bandwidth and peaking at nine slopes
across vtl to vth and reports the worst. The slopes come from a cubic through the held-open
core's frequencies at the five taps vlo, vtl, vmid, vth and vhi. The pump's current is read
with the pump held up and then held down, fed as in the core, with vctl at vtl, vmid and vth
and at every code that the counts give. Half the difference of the
two is Icp, so the leakage on vctl drops out. At each of the nine points Icp is taken on the
straight line between the levels. bw_mhz and peaking_db are the worst over every N, every
point and the three codes, each with the tuning path's pole in the ring's transfer (below).
At tt and N = 18, for
example, the slope is 1.16 GHz/V at vtl and 0.62 at vth, so with icp 25 the bandwidth runs
from 13.9 MHz down to 7.0 MHz across the window. Its geometric middle is 9.9 MHz, so the
count rule is centred, and the row can only be met when the slope varies by less than
about 1.22 times across the window (1.5 times for 8 to 12 MHz, less the count error and the
icp step). A slope of the wrong sign, where a curve turns, gives positive feedback and
counts as no bandwidth.

The pump's current follows the ring's own current once ibcp is mirrored from it, so icp is
chosen once and ``track`` leaves it alone. The bandwidth_drift row takes N = 18's band,
chooses the code from the count spread at one end of the temperature and supply ranges,
and takes both Kvco (vlo to vhi) and Icp (the pump held at vmid, at that code) at the other
end, with trk at 32 at both. The held-open core and the pump's DC run at the far end include
the corner's header and then set .temp and vdd, so the process stays the corner's. The
pump's feed is read from the netlists: the split's ibcp once the split has that port, and
the bias block's before. The pump's decks carry the split only when it feeds the pump.

Held-open core
--------------

The bands' frequencies come from one run of the core with the loop held open: vctl is
forced from a source, and the band steps one code every 0.1 ns as the sequencer moves it.
The run starts at N = 12's band with vctl at vlo, and the first plateau begins 9 ns in,
because the ring's frequency creeps for about 10 ns after the start (at ss it still rises
1.5 % from 6 to 9 ns). Each band then holds vctl for 1.8 ns at each of the five taps, in
rising order for one band and falling order for the next, so that vctl never moves by more
than one tap at a time. A plateau is read over its last 0.8 ns.

After a vctl step the frequency rings at about 0.45 ns and settles in about 1 ns, and
while it rings the period alternates from cycle to cycle, the long periods on the rising
edges when the short ones are on the falling edges. The read therefore averages whole
periods of both edge kinds, with an even count of periods where it can. The bench prints
as unsettled_<run>_pct the largest change of a read when it is taken half a read earlier.

Before the fourth attempt at the bandwidth row, the plateaus were 0.9 ns long, began
5.8 ns into the run, and were read as the frequency that a fit through the tuning pole
settles to. At ss that read N = 18's band 2.5 % high at vlo, and the cubic's slope came out
-3.50 GHz/V at the lock point against about -1.4 with vctl held (own runs of 2026-12-24,
below and in the failures document).

Tuning path's pole
------------------

vctl reaches the ring's frequency through whatever lies between (today the dcells' fine
devices, with current-mode tuning the V-to-I, its mirrors, the replica amplifier and vbl),
and that path has a pole of its own. The first held-open core run steps vctl from vhi to
vlo after the first band's five plateaus and holds it for 1.5 ns. The ring's rising edges
from 0.8 ns before the step to its end are fitted with a frequency that moves from f0 to f1 through one
pole. For each time constant on a log grid from 2 ps to 5 ns the fit is linear in the
phase, f0 and f1, and the best time constant is refined by a parabola. A best fit at 2 ps
means that the path settles within the ring's own cycle, and the pole is then printed as
that bound (80 GHz) with a note. The bench prints the pole (vctl_pole_mhz), the misfit in
cycles, and the share of a step that such a pole alone would leave where each plateau's
read begins (plateau_unsettled_pct).

The pole enters the loop as 1/(1 + s tau) between vctl and the frequency. A unit charge on
the filter then moves the count by Kvco times the integral g(t) of the filtered vctl, which
is still a ramp, a step and two exponentials, so the z-transform stays exact. Its terms are
in ``bench_model.open_loop``, and with tau at zero it is the model's own open loop. For
example, with the model's first-cut gains at N = 18 (0.75 GHz/V, the code the counts give,
0.2 ns of divider lag), a pole at 100 MHz widens the bandwidth from 10.3 to 11.1 MHz and
raises the peaking from 0.73 to 0.76 dB, which is why the plan asks for 100 MHz or more.
The far-end cases of bandwidth_drift take the pole read at the corner, and the jitter's
noise transfer leaves it out.

Time-domain loop
----------------

``SampledLoop`` runs the same loop in time, one reference cycle a call. The filter is solved
exactly between events, the ring's phase is integrated over sub-steps of at most T/32 (so
that a curved f(vctl) can be used), and the PFD is a tri-state state machine: the reference
sets up, ck_div sets dn, and both together reset. Up sinks Icp from vctl, so with the ring's
negative Kvco a late ck_div speeds the ring up. The pump starts dead_zone after a
single-sided pulse opens, and with rails given it stops pushing vctl past them. Its step
response agrees with the z-domain model within 0.2 ps for a 20 ps step.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - name
     - use
   * - ``Gains``
     - n, icp, kvco (Hz/V, signed), f_ref, r1, c1, c2, f_vco (optional callable), vctl0, dead_zone, div_delay, rails
   * - ``closed_loop(gains)``
     - H(z) as a ``control`` transfer function with dt = T
   * - ``bandwidth_peaking(gains)``
     - (bandwidth in Hz, peaking in dB)
   * - ``step_response(gains, step, cycles)``
     - error at each reference edge after the reference moves step late at edge 0 (ck_div edge minus reference edge, so it starts at -step)
   * - ``SampledLoop(gains, vctl)``
     - ``cycle(ref_shift_s, pump)`` gives (ck_div edges in the cycle, error); ``vctl`` can be set, as frc does; ``frequency``
   * - ``jitter(gains, sources)``
     - rms jitter from 10 kHz to 125 MHz and each source's share
   * - ``search_cycles(code)``, ``settling_cycles(...)``
     - lock from reset

Noise and jitter
----------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter is an estimate from the ring's impulse sensitivity and from .noise at fixed bias
points. Each source reaches the output through the loop:

.. list-table::
   :header-rows: 1
   :widths: 15 45 25

   * - source
     - how it is found
     - shaping
   * - ring
     - ISF from 24 charge kicks of 0.05 fC into ph1p in one transient of the ring alone, and .noise of one dcell frozen at 8 points of the cycle
     - high-passed (1 - H)
   * - R1
     - 4kTR in series with C1, through the filter to vctl
     - high-passed
   * - pump
     - .noise of the pump with up and dn both on, fed as in the core, gated by the reset pulse's share of the cycle
     - low-passed (H), referred by T/Icp
   * - dividers and PFD
     - kT/C on 12 switching nodes of an assumed 1 fF each, over ck_div's measured slope
     - low-passed
   * - bias lines
     - .noise of bias and split as drawn, with the ring's gates on vbm, vba and vbl, and the output the lines weighted by the ring's sensitivity to each
     - high-passed
   * - dead zone
     - the phase wanders freely within the measured dead zone, dead_zone/sqrt(3) rms
     - added in power

For the ring, the ISF Gamma(x) (radians per coulomb at phase x of the cycle) is fitted with
four harmonics. Each dcell output node contributes the white part mean(Gamma^2 S_w) and the
upconverted flicker (mean(Gamma sqrt(S_f)))^2, both over (2 pi f)^2, where S_w and S_f are
the node's noise current at 1 GHz and its excess below, at each bias point. The sixteen
nodes add in power. The tail's noise is common to both outputs of a stage, and treating the
nodes as independent is part of the estimate.

The ISF runs on the ring alone (bias from a 20 uA source, 2 fF on I and Q), at N = 18's band
and lock vctl, which runs about 5 % slower than the core.

The dcell runs hold vbm, vba and vbl on sources, so every device behind those lines is
counted separately. The same transient that gives the ISF goes on, after its kicks, to step
the ring's side of each line by +2 and -2 mV through a source in series with it, one
segment of 2 ns each, with a plain segment first. The frequency over the last 1.1 ns of
each segment gives the ring's fractional frequency per volt on that line, S_x = (1/f) df/dv_x.
A .noise run of the bias block and the split at N = 18's band and trk 32 then takes as its
output the sum of S_x times each line. The ring is in that deck as a load, with its phases
held at their common level, so that every line carries the ring's real gate capacitance.
The output is the ring's fractional frequency noise S_y, and its phase noise is
(f_out/f)^2 S_y. ngspice lists every device's share of the output, and the bench adds them
in power by group:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - group
     - devices
   * - ``slew_rc``
     - the trk slew resistor and its bypass switches (nets ibt and ibs)
   * - ``replica``
     - the replica, its reference and its amplifier (nets rep, ref, mir and tail)
   * - ``vtoi``
     - a V-to-I with its gate on vctl, and every device and resistor on its source
   * - ``mirrors``
     - the mirrors (a device on a diode's gate net or on the slew RC's output), a resistor across a diode (the swing reference's), the trk and band switches, the inverters and the release RCs
   * - ``split_other``
     - any device of the split that no rule above places, printed with its names
   * - ``bias``
     - the bias block
   * - ``ring_loads``
     - the ring's own devices, whose noise reaches the lines only through their gates

The device shares must add up to the output within 2 %, or the run fails. Every group is
printed as jitter_<group>_ps, at zero where the split has no such device (the V-to-I before
current-mode tuning). The ISF and
.noise runs are made only at the corners where the specification reads the jitter row (ss),
and the bench prints no jitter figure at the others.

The tracking wander beside it comes from the time-domain loop: one trk step of 0.4 % of the
frequency slewed through 1 us gives the peak error, and trk toggling every 1024 cycles the
rms error.

Lock from reset
---------------

The band search takes 8 reference cycles a code on every upward move from code 0, a
successive-approximation search of five 64-cycle counts, and two 512-cycle counts at vlo
and vhi. The loop is then released from vmid with ck_div at the worst of eight phases, and
the time-domain loop runs until the error stays within 10 ps for 20 cycles. lockdet's
256-cycle window comes last. Each part is printed for N = 12, 14, 16 and 18, and lock_us is
the worst N.

Model bench
-----------

Every gain comes from a run made in the bench at its corner. The CPU columns give the
figures of the own runs at tt (begun at 19:00) and ss (begun at 19:08) on 2026-12-23, on
commit 4475c6f of the model branch. Each run's CPU is printed as cpu_<run>_s.

.. list-table::
   :header-rows: 1
   :widths: 44 36 10 10

   * - run
     - what it gives
     - CPU at tt (s)
     - CPU at ss (s)
   * - ring map at vmid, every fourth code and 31, 2.5 ns each
     - the aim of the core's bands
     - 53
     - 42
   * - held-open core at 5 ps (4 ps below 0 C), bands for N = 12, 14, 16 and 18 stepped in one run, vctl at vlo, vtl, vmid, vth, vhi, then the pole's step; a second run for a band that missed its bracket
     - band, bracket, count spread and icp code, lock vctl, slopes across vtl to vth, ck_div's lag and slope, the tuning pole
     - 226
     - 209
   * - pump held up and down at vtl, vmid and vth, one DC sweep a code
     - Icp at every code that the counts give
     - 2
     - 1
   * - PFD and pump, one skew a cycle, vctl at vmid
     - dead zone, reset pulse, small-skew gain
     - 19
     - 36
   * - held-open core at N = 18's band at the far ends of the ranges (both at tt, -40 C and 0.735 V at ss), and the pump held there
     - count spread, Kvco and Icp for bandwidth_drift
     - 90 and 1
     - 54 and 1
   * - ring alone with 24 kicks, then each bias line stepped (ss only)
     - ISF and line sensitivity
     -
     - 118
   * - .noise of the dcell (8 points), the pump and the bias lines (ss only)
     - device noise
     -
     - 3
   * - the whole bench (rusage, ngspice and Python)
     -
     - 407
     - 471

Against the CI run begun at 14:46 on 2026-12-23 (485 CPU-s at tt, 610 at ss), the savings
come from the held-open core at the loop bench's 5 ps step in place of 3 ps, the ring map
at every fourth code, one pump transfer run in place of two with the pump's current from
DC sweeps, and the shorter ISF and line segments. No A/B run of the core at the two steps
was made, so the 5 ps step's share is not shown apart. The bench
is still over its 4 CPU-minutes at both corners. The held-open core alone takes about
220 CPU-s, almost all of it in the core's own size (about 40 ms a time point), so the
budget needs the plan's reduced core, with the next stages' input devices in place of
whole blocks while the dividers are held in reset.

The far-end runs include the corner's header and then override .temp and vdd, so the
process stays the corner's. At ss and ff one end is the corner itself and needs no run.

ck_div's lag behind the ring edge that ends its count is read on every ck_div edge of the
held-open core, modulo the ring period around that edge. At ss the lag (245 ps) is longer
than the top band's period, so the bench takes the lag, up to 1 ns, that agrees with
edges in bands of different periods.

Results
-------

Own runs of commit 920d680 on 2026-12-24 (ss begun at 04:03, tt at 04:21 and ff at
04:30) carry the settled held-open reads and the pump's 73-fin input diode. Both loop rows
are met at every corner, and the jitter row is not.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss
     - ff
   * - band code for N = 12, 14, 16, 18
     - 5, 9, 12, 15
     - 10, 14, 18, 21
     - 2, 5, 8, 11
   * - Kvco at the lock point, N = 12 to 18 (GHz/V)
     - -1.45, -1.70, -1.89, -2.10
     - -1.02, -1.16, -1.32, -1.32
     - -1.84, -2.07, -2.34, -2.62
   * - slope at vtl and at vth, N = 18 (GHz/V)
     - -2.09, -2.07
     - -1.40, -1.46
     - -2.64, -2.55
   * - Icp at vmid, icp 16 (uA)
     - 19.61
     - 20.82
     - 20.88
   * - bandwidth over vtl to vth, every N (MHz)
     - 9.31 to 10.32
     - 8.49 to 9.36
     - 9.73 to 11.17
   * - bw_mhz, the worst (MHz)
     - 9.31
     - 8.49
     - 11.17
   * - peaking_db (dB)
     - 0.78
     - 0.64
     - 1.07
   * - bandwidth_drift, cold to hot and hot to cold (MHz)
     - 8.23, 10.80
     - 8.55, 11.56
     - 8.30, 10.31
   * - tuning pole (MHz)
     - 928
     - 437
     - 1509
   * - jitter (ps)
     -
     - 8.21
     -
   * - lock from reset, worst N (us)
     - 8.02
     - 8.43
     - 7.59
   * - bench CPU (s)
     - 753
     - 1034
     - 672

The slope now changes at most 1.05 times across vtl to vth, so the bandwidth spans about
10 % over the window at most, and the loop gain follows the ring's current as the self-biased pump
intends (the spread over N is 1.11 times at tt). The jitter at ss is 8.21 ps. The bias
lines give 7.18 ps of it (the bias block 5.00, the mirrors 3.43, the replica 3.21, the slew
RC 1.99) and the ring's own devices 3.84, because the loop at N = 18's lock point is
8.0 MHz wide where the former reads made it 25.4 MHz. At ss a band missed its bracket in
the first core run, and the second run adds 316 CPU-s.

Before that, with the V-to-I in split and the self-biased pump at icp 16, the CI
run begun at 00:04 on 2026-12-24 (commit d468865) gave bandwidth 15.07, 21.60 and
15.07 MHz at tt, ss and ff, peaking 0.82, 1.02 and 1.04 dB, bandwidth_drift 15.44, 29.51
and 7.13 MHz, lock from reset 8.00, 8.44 and 7.64 us, and a tuning pole of 767, 295 and
1201 MHz, in 399, 507 and 393 CPU-s. The jitter at ss is 4.21 ps, which meets the row. By
source, the ring's own devices give 2.35 ps, the pump 1.81, the replica 1.79, the mirrors
1.72, R1 1.02, the slew RC 0.91, the bias block 0.91, the V-to-I 0.34 and the dividers
and PFD 0.10. The 512-cycle counts spread 58, 47 and 67 edges at N = 18, so one edge is
3.5, 4.2 and 3.0 % of Kvco. The runs below come from the trees before.

Own runs of the bench on commit 4475c6f of the model branch, begun at 19:00 (tt) and
19:08 (ss) on 2026-12-23, on today's tree (the fine PMOS in the dcells, the pump fed by the
bias block), gave the figures below. Each plateau is read through the tuning pole.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - tt
     - ss
   * - tuning pole (MHz), tau (ps)
     - 799, 199
     - 591, 269
   * - largest change of a plateau's read by the pole (%)
     - 0.98
     - 0.80
   * - band code for N = 12, 14, 16, 18
     - 6, 10, 14, 17
     - 9, 14, 18, 22
   * - icp code for N = 12, 14, 16, 18
     - 8, 9, 9, 10
     - 18, 19, 18, 19
   * - slope at vtl and at vth, N = 18 (GHz/V)
     - -3.01, -1.22
     - -1.52, -0.64
   * - Icp at N = 18's code at vtl, vmid and vth (uA)
     - 19.79, 20.09, 20.34
     - 30.70, 31.21, 31.60
   * - bandwidth over vtl to vth, N = 18, all three codes (MHz)
     - 5.75 to 14.92
     - 5.65 to 15.27
   * - bw_mhz, the worst (MHz)
     - 14.92
     - 15.38
   * - peaking_db, the worst (dB)
     - 1.12
     - 0.85
   * - bandwidth_drift, cold to hot and hot to cold (MHz)
     - 3.13, 40.02
     - 2.79, 36.65
   * - lock from reset, worst N (us)
     - 8.02
     - 8.40
   * - bench CPU (s)
     - 407
     - 471

The pole of today's tuning path (the fine PMOS in the loads) lies at 0.6 to 0.8 GHz. With
the plateaus read from 0.3 ns after each step, a plain read of the plateau's end missed up
to 1 % of the frequency, most of it at vlo, which the first plateau reaches from vmid. Read
through the pole, the slope across vtl to vth changes 2.5 times at tt and 2.4 times at ss
(N = 18), against 1.44 to 1.81 in the plain reads of the CI run begun at 14:46, and the
bandwidth row is further off. At ss the settled read at vlo of N = 12's band agrees with
the frequency at the end of the pole's 1.5 ns hold within 0.01 %, and at tt within 0.54 %,
so at tt one pole does not describe the path fully and the settled reads may be high by
up to about half a percent.

bandwidth_drift is worse than the 12.57 MHz of the CI run because icp no longer follows
trk in the model, as the self-biased pump of the plan asks, while today's pump is fed from
the bias block and does not follow the ring's current (9.9 uA at the cold end's code 5 at
125 C, and 37.0 uA at the hot end's code 18 at -40 C, at tt). The row can only be met once
ibcp comes from the split.

The jitter at ss is 12.19 ps. By source, the ring's own devices give 2.31 ps, the pump
1.56, R1 0.63, the trk slew RC 6.77, the replica 7.00, the mirrors 6.74, the bias block
0.27 and the dividers and PFD 0.08. The V-to-I gives nothing, as there is none yet, and no
device of the split fell into split_other. The CI run gave 19.52 ps. The loop that this run
judges is wider at N = 18's lock point (23.4 MHz at 0.209 V, close to vlo, where the settled
slope is steepest), and the lines' noise is high-passed by the loop. The lines' own
L(1 MHz) is -56.7 dBc/Hz.

The CI run begun at 14:46 on 2026-12-23 (commit 4096e6d) ran the same bench on the tree
with the core's own flip-flop in the pfd and dividers. It gave bandwidth 13.89, 13.77 and
14.40 MHz at tt, ss and ff, peaking 0.94, 0.65 and 1.33 dB, bandwidth_drift 12.57, 1.44 and
29.38 MHz, lock from reset 7.99, 8.23 and 7.57 us, and 19.52 ps of jitter at ss (the ring's
own devices 3.67 ps, the pump 1.06, the bias lines 19.14), in 485, 610 and 501 CPU-s. The
table below comes from the runs before that change, which used the kit flip-flops.

Own runs of the model bench (``make model CORNER=ss``, then tt and ff) on 2026-12-23, on the
tree of commit bc421dc, were begun at 12:24 (ss), 12:38 (tt) and 12:48 (ff). Bandwidth and
peaking are the worst over vctl from vtl to vth at N = 12, 14, 16 and 18, with the code
that the counts give and the codes one edge off either way.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss
     - ff
   * - band code for N = 12, 14, 16, 18
     - 6, 10, 14, 17
     - 9, 14, 19, 23
     - 4, 7, 11, 14
   * - icp code for N = 12, 14, 16, 18
     - 9, 9, 10, 11
     - 21, 21, 22, 23
     - 4, 4, 5, 5
   * - icp codes one edge off, N = 18
     - 11, 11
     - 22, 24
     - 5, 5
   * - Icp a code at vtl and at vth (uA)
     - 1.96, 2.02
     - 1.58, 1.62
     - 2.51, 2.59
   * - slope at vtl and at vth, N = 18 (GHz/V)
     - -2.59, -1.47
     - -1.18, -0.82
     - -5.41, -2.99
   * - bandwidth over vtl to vth, N = 18, all three codes (MHz)
     - 7.58 to 13.76
     - 8.36 to 13.63
     - 7.35 to 13.00
   * - bw_mhz, the worst (MHz)
     - 13.98
     - 13.93
     - 14.42
   * - peaking_db, the worst (dB)
     - 0.94
     - 0.64
     - 1.33
   * - bandwidth_drift (MHz)
     - 12.63
     - 1.45
     - 29.45
   * - one trk step: peak error, and rms with trk toggling (ps)
     - 8.09, 3.70
     - 14.13, 7.02
     - 12.53, 7.58
   * - lock from reset, worst N (us)
     - 7.99
     - 8.23
     - 7.64
   * - bench CPU (s)
     - 560
     - 725
     - 612

The bandwidth row is still missed at every corner, because the slope changes 1.44 to 1.81
times across the window at N = 18. At ss the code one edge off adds 0.7 MHz to the worst
(13.21 MHz at N = 14 with the counts' own code, 13.93 with one code more). At tt and ff the
spread is 47 to 59 edges, so one edge does not move the code.

The jitter at ss, from the same ss run, is 19.43 ps against the 5 ps row, and the bias lines
give 19.05 ps of it. The ring's fractional frequency per volt is -7.85 on vbm, +1.82 on vba
and -6.62 on vbl (band 23, trk 32, the ring alone at 4.338 GHz). The lines put the ring's
phase noise at -56.4 dBc/Hz at 1 MHz, against -76.8 from the ring's own devices.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - source
     - jitter at ss (ps)
   * - ring's own devices
     - 3.64
   * - pump, fed by the bias block
     - 1.21
   * - R1
     - 0.37
   * - trk slew RC
     - 13.62
   * - replica and its amplifier
     - 9.64
   * - mirrors, trk and band switches of the split
     - 9.18
   * - bias block
     - 0.54
   * - ring's gates and the deck's loads
     - 0.01 each
   * - dividers and PFD
     - 0.09
   * - dead zone
     - 0
   * - total (jitter_ps)
     - 19.43

The split has no V-to-I yet, so it has no share. The slew resistor of 20 Mohm with 50 fF,
the replica and the unfiltered mirrors are the causes that the architecture's jitter budget
names, and each of the three alone is over the row.

The figures below come from the CI run begun at 05:20 on 2026-12-23, before these changes.
Its bench judged N = 12, 15 and 18, read Icp at vmid alone, left the one-edge codes out of
bw_mhz and held vbm, vba and vbl on ideal sources in its noise decks, so its jitter leaves
out every device behind the lines. Its ring is the present one.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss
     - ff
   * - icp code for N = 12, 15, 18
     - 9, 10, 11
     - 21, 21, 23
     - 4, 4, 5
   * - bandwidth over vtl to vth, N = 18 (MHz)
     - 7.43 to 14.09
     - 8.73 to 13.00
     - 7.27 to 13.29
   * - bw_mhz, the worst (MHz)
     - 14.48
     - 13.28
     - 14.55
   * - peaking_db, the worst (dB)
     - 0.92
     - 0.63
     - 1.39
   * - jitter at N = 18 with the lines ideal (ps): total, ring, pump
     - 3.50, 3.25, 1.12
     - 3.88, 3.65, 1.27
     - 5.26, 4.21, 0.75 (2.89 from the dead zone)
   * - bandwidth_drift (MHz)
     - 12.66
     - 1.46
     - 29.63
   * - lock from reset, worst N (us)
     - 7.98
     - 8.13
     - 7.64
   * - bench CPU (s)
     - 698
     - 734
     - 689

Every N now locks at every corner, and icp no longer runs out at ss. The bandwidth still
spans about 2 to 1 across the window, because the curve still bends.

The figures below come from own runs on the former ring, before the stage was doubled,
with the project's own corner headers (``SIGNOFF_CORNER=X python -m ondaq.bench_model``):
tt begun at 03:02, ss at 03:19 and ff at 03:14 on 2026-12-23. The bench's CPU, from rusage, was 536 s at tt, 491 s at ss and 600 s
at ff. Bandwidth and peaking are the worst over vctl from vtl to vth, each at the icp code
that bandsearch's counts give.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss
     - ff
   * - band code for N = 12, 15, 18
     - 1, 8, 13
     - 7, 14, 20
     - 0 (no bracket), 4, 9
   * - count spread for N = 12, 15, 18
     - 19.5, 21.7, 20.4
     - -4.6, 11.7, 11.0
     - 56.2, 47.8, 43.2
   * - icp code for N = 12, 15, 18
     - 26, 24, 25
     - 31, 31, 31 (the counts ask for more than 31)
     - 9, 11, 12
   * - slope at vtl and vth, N = 18 (GHz/V)
     - -1.16, -0.62
     - -0.58, -0.46
     - -2.39, -1.14
   * - Icp a code (uA)
     - 1.95
     - 1.57
     - 2.54
   * - ck_div lag behind ck_i (ps)
     - 174
     - 245
     - 127
   * - bandwidth over vtl to vth, N = 12 (MHz)
     - 6.65 to 13.55
     - 0 to 13.35 (the slope turns)
     - 6.51 to 13.72
   * - bandwidth over vtl to vth, N = 15 (MHz)
     - 7.01 to 13.98
     - 7.00 to 9.16
     - 6.87 to 14.16
   * - bandwidth over vtl to vth, N = 18 (MHz)
     - 7.01 to 13.92
     - 6.23 to 8.37
     - 6.70 to 14.08
   * - peaking, worst N (dB)
     - 0.99
     - unbounded at N = 12 (1.37 where the loop closes)
     - 1.46
   * - bandwidth_drift: search cold then hot, search hot then cold (MHz)
     - 6.56, 15.19
     - 6.55, 5.82
     - 7.57, 21.63
   * - icp for bandwidth_drift: wanted cold and hot, trk steps between, rate wanted (1/16 code a step)
     - 13.7, 48.0, 20.2, 27.1
     - 15.1, 46.4, 26.3, 19.0
     - 11.9, 44.5, 14.7, 35.6
   * - ring L(1 MHz), free running (dBc/Hz)
     - -74.1
     - -74.6
     - -74.3
   * - jitter at N = 18 (ps): total, ring, pump, R1, dividers and PFD
     - 4.52, 4.39, 1.03, 0.30, 0.05
     - 5.44, 5.34, 1.01, 0.24, 0.08
     - 5.61, 5.57, 0.54, 0.34, 0.02
   * - one trk step: peak error, and rms with trk toggling (ps)
     - 8.6, 4.0
     - 18.9, 8.9
     - 12.7, 5.7
   * - lock from reset, worst N (us): search, settling, lockdet window
     - 7.87: 6.08, 0.77, 1.02
     - no lock at N = 12; 8.27 at N = 18
     - no lock at N = 12; 7.65 at N = 18

On that ring four causes stood out. The first and the last still hold on the present ring:

- The tuning curve bends. Across vtl to vth the slope changes 1.86 times at tt, 1.26 at ss
  and 2.09 at ff (N = 18), so the bandwidth spans about 2 to 1 at tt and ff whatever icp
  is. The count rule is centred (at tt the geometric middle of 7.0 and 13.9 MHz is
  9.9 MHz), and 8 to 12 MHz needs a slope that changes by less than about 1.22 times.
- At ss the counts ask for icp 44 to 46 at N = 15 and 18, and the pump stops at 31, so the
  pump's range or Kvco at ss must grow by 1.5 times.
- At ss, band 7 (N = 12) turns inside the window, and at ff no band reaches 3.0 GHz
  (N = 12), so the model never locks there.
- Kvco falls 2.8 to 3.4 times from the cold to the hot end (N = 18). A tile searched
  cold and warmed wants 45 to 48 codes hot, above the pump's 31, and the rate at which icp
  follows trk suits only one corner at a time.

CI run on the current-mode tuning
---------------------------------

The CI run begun at 06:18 on 2026-12-24 (commit 3142ac3) gave bandwidth 9.34, 8.49 and
11.18 MHz at tt, ss and ff, peaking 0.78, 0.64 and 1.07 dB, bandwidth_drift 8.24, 11.57
and 8.32 MHz and lock from reset 8.02, 8.43 and 7.59 us, in 897, 1207 and 860 CPU-s. The
jitter at ss is 8.22 ps with bias and split as drawn. The bias lines give 7.19 ps of it
(the bias block 5.01, the mirrors 3.43, the replica 3.21, the slew RC 1.99) and the ring's
own devices 3.84. The former 4.21 ps came from held-open reads that made the loop at
N = 18 three times wider than it is.
