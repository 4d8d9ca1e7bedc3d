Design review
=============

lemtrimref is a 600 mV current-mode bandgap reference on SKY130 with a 5-bit
output trim and a 2 uA current output. A 1:8 pnp core with split shunts sets
the current, an OTA closes the loop on the shunt taps, and every current source
is a copy from one PMOS flipped-voltage-follower mirror whose output drains are
held at one reference level vx by super-cascodes.

The plan went through two reviews by reviewers who had no part in it. They
worked concrete cases through it (headroom, range, start-up and stability at
the worst corner, the budgets and the CPU time of the longest run), mostly by
hand from the kit's model cards. For the first review one of them also built
the first plan as transistors in scratch space and simulated it at tt and at
-40 and 85 C. That build is not kept, and its figures below serve only as
evidence for a fault. Rows A1 to D5 come from the first review and S1 to S3
from the second, R1 to R7 from the review of the first circuit, and E1 to E8
from the review of the extracted design, P1 to P5 from the review of the
plan beyond the specification, and X1 to X3 from faults found in the built
design at crossings and in the datasheet. The fix column describes the netlists as they stand now. In
the last column "now" marks a check that exists in the project.
Each figure in the last column names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 7 29 11 31 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - A1, B1
     - A one-device inverting stage with its source on vdd holds the drain it
       senses one VSG below vdd (0.7 to 1.2 V at slow_cold), not at vx. At
       slow_cold with iref at 1.0 V the iref cascode goes into triode, the
       core cascodes lose headroom, and MPV's VSD differs from MP1's, which
       moves the copy ratio about 0.8 % over temperature.
     - blocks the design
     - vx is a reference. The bank copy MPX feeds the nfet diode MR, and MX
       pulls the same current through Rx (res_xhigh_po) from vdd for a drop of
       about 0.30 V, a resistor ratio times Vref. Each output drain is held at
       vx by a gain stage (nfet_01v8 pair with an lvt mirror load, then an
       inverting lvt pfet stage) that drives its cascode.
     - Now: iref bench at every corner, which sweeps the node from 0.1 to
       1.0 V, and the op bench, which prints every bank drain (x, d1, d2, dv,
       di) against vx and the largest offset (drain_offset_mv) at each
       corner.
   * - B2
     - With both pnps off, na equals nb at any current, so the OTA sees no
       error. No inverter trip point on na fits both slow_cold (0.64 to
       0.79 V) and fast_hot (0.32 to 0.52 V). Released too low the core rests
       near Vref = 0.3 V, and too high it never releases.
     - blocks the design
     - The start-up compares na with a replica of four Q1-size pnps (vrep) fed
       about 0.06 uA by eight long pfets from vdd, apart from the bank. The
       lvt comparator's sense side is twice as wide, so it starts in the run
       state and releases once na is about 20 mV above vrep, when Q1 carries
       tens of nA. The release therefore tracks VEB. Until then a weak
       pull-down (MPD) lowers the gate line y and a weak pfet raises ctl, so
       that MNIN already conducts at release. While it runs, the OTA ties its
       output to its own diode node, so that ctl follows the tail current
       (E7).
     - Now: startup bench at every corner over ramps of 1 us to 1 ms, with
       its release count, and the wakeup and brownout benches. Runs outside
       CI at ss, -40 C, 1.98 V, at ff, 85 C, 1.62 V, and at tt on a mismatch
       sample with 6 mV of adverse OTA offset, recorded in the design note
       "Start-up at the extreme crossings".
   * - B3, C1
     - The untrimmed mismatch was budgeted on the OTA alone with a gain of 7.
       Counting Q1's re the gain is about 8, and the shunt tap ratio (about
       6 mV sigma) and the bank (about 4.8 mV) bring the total near 11 mV
       sigma. The trim reaches only -29.5 to +34.9 mV, so a low corner with a
       -2 sigma sample cannot be trimmed.
     - misses a row (vref_trimmed_mismatch), untrimmed_spread out of reach
     - A mismatch table per source, about 5 mV sigma in all. The OTA pair is
       pfet_01v8_lvt at 120 by 10 um (1200 um2 a device), R1 and the shunts are
       5.73 um wide res_xhigh_po units, and every bank device is 20 by 15 um
       (300 um2). Interdigitation and common centroid come with the layout.
       The table left out the OTA load, which dominates in the transistors:
       the source degeneration that the loop needs multiplies the load's
       threshold mismatch by the ratio of its gm to the pair's. The untrimmed
       27 C value is held within ±8 mV at slow_cold and fast_hot by the
       project row untrimmed_corners.
     - Now: trim bench with 20 mismatch samples at tt (vref_trimmed_mismatch)
       and at slow_cold and fast_hot (vref_trimmed_mismatch_corners), and
       function_corners on the op bench, and the model's mismatch study of
       10,000 draws (design note "Python model"). Rows not met are in
       signoff/pending.
   * - A3, B4
     - The error table gave the supply 1.0 mV over 1.62 to 1.98 V, which is
       2.8 mV/V or 51 dB. Nothing filters below 1 kHz, so a design built to
       that budget fails the 55 dB psrr row.
     - misses a row as budgeted (psrr)
     - The supply term is now 0.2 mV (0.56 mV/V, 65 dB). The circuit changes
       that serve it are those of D2.
     - Now: psrr bench at every corner, and the trim bench at 1.62, 1.8 and
       1.98 V.
   * - C3, A3
     - The trimmed-error table did not close. Mismatch does not trim out,
       because the tap ratio multiplies na, which rises 0.13 V from 27 to
       -40 C, and the bank's gm/Id moves with temperature. The worst of 20
       samples is about 3.5 mV against 1.0 mV allowed, and a 40 ppm/C corner
       target means 3.0 mV of bow, not 2.5 mV.
     - misses a row (vref_trimmed_mismatch)
     - The table is now 1.0 mV step, 1.5 mV bow (20 ppm/C), 0.2 mV supply,
       2.5 mV mismatch after trim and 0.8 mV reserve. The shunts are 5.73 um
       wide (at least 2.85 um is needed) and the bank devices are 300 um2.
       Note that the tilt of S1 spends part of this table.
     - Now: trim bench with 20 samples at each corner (S3), and the model's
       yield study over supply and temperature at each corner: 99.98 to
       100 % of parts within 6 mV after trim.
   * - C4, A3
     - A 2 uA string (about 350 kOhm below the tap) with 10 pF has a time
       constant of 3.7 to 4 us, and the OTA regulates only once vdd passes
       about 1.4 V. At slow_cold Vref comes within 1 % only 15 to 18 us after
       the ramp, beyond the 15 us target.
     - margin risk (startup_settle)
     - MPV is two bank units (4 uA) into a 150 kOhm R3, a 142 kOhm base of
       eight units and 32 segments of 0.5 kOhm, all 5.73 um wide. The tree's
       nfets are 8 um wide, and the trim netlist puts its worst path at
       slow_cold at 3 kOhm, against the 10 kOhm allowed. The time constant
       is near 1.6 us.
     - Now: startup bench at every corner. The signoff run at commit 5f6bb1f
       gives 14.4, 18.2 and 14.8 us at tt, slow_cold and fast_hot.
   * - A4
     - The iref, psrr, stability and noise decks work around a DC operating
       point that nobody checks. At a dead point vref is about 0, so PSRR and
       noise would pass with ease.
     - misses rows silently
     - Each of these decks reaches its point through a supply ramp (optran in
       psrr, stability and noise, a transient held at 0.5 V before the sweep
       in iref) and writes vref, iref and na to a file. The post script fails
       unless vref is 0.55 to 0.65 V, iref 1.5 to 2.6 uA and na 0.40 to
       0.90 V. Benches share no results, so each deck finds its own point
       instead of taking the op bench's node voltages as the plan put it.
     - Now: a pytest case for each of these post scripts with a dead
       operating point, which must fail, and cases at each window edge.
   * - A5, B5
     - The res_xhigh_po body coefficient is tc1 = -1.47e-3 - 5e-7 rs, about
       -2470 ppm/C at 2000 Ohm/sq, not -1470 ppm/C. ngspice drops it, so a
       design that is flat in simulation drifts about 53 ppm/C in silicon.
     - margin risk (silicon only)
     - The plan kept R2/R1 centred and left the silicon slope to the model and
       to the second trim field for the temperature slope, the
       specification's later work. The core follows S1, and the slope field
       (P2 to P4) now trims each part's slope in either view. The model
       is to apply the kit's expression at each corner and report the silicon
       estimate beside every drift figure.
     - Now: the one-resistor deck (benches/checks/res_xhigh_po.sp) at -40, 27
       and 85 C with .noise, run by hand with ngspice and not part of signoff.
       The model's silicon estimate at each corner, in the datasheet and in
       the project rows silicon_drift (42.0, 44.1 and 54.6 ppm/C, missed at
       fast_hot and listed) and silicon_error (2.2 to 2.6 mV).
   * - A2, C2, D
     - The noise budget left out the core's own noise. The tap dividers
       (about 43 nV/rtHz each, passed with a gain near 8), R1, the pnps' shot
       noise and the OTA sum to about 650 nV/rtHz. The scratch build found
       0.9 uV/rtHz from the kit pnp's flicker noise (kf 4.9e-11, af 1.3)
       alone.
     - stretch row out of reach (noise_1khz)
     - None in the circuit, because the stretch row cannot be reached within
       the supply current. The budget expects several uV/rtHz, the row stays
       printed with its figure, and no binding margin is spent on it. ngspice
       gives the resistor bodies no noise, so the model is to add it.
     - Now: noise bench at every corner, the five largest contributors at
       1 kHz (make noise-contributors), and the model's 0.1 to 10 Hz noise
       with the bodies' thermal noise of the core and string added.
   * - C5
     - The planned fault "Q2 wired as seven units" patches the bgr_core
       schematic. Once bgr_core is drawn signoff simulates its extracted
       netlist, so the patch moves no figure and the faults check fails.
     - blocks the design (faults)
     - Circuit faults go into blocks that stay schematic (startup, trim) or
       patch the schematic and the layout script together. One of them must
       move a model figure.
     - Now: the faults check of the signoff runs. The layout fault (a Q2
       emitter off its strap) patches layout/bgr_core.tcl and is caught by
       lvs in signoff/bgr_core.toml. The circuit fault in the schematic trim
       block (a swapped selector of level 3) is caught by function_typical
       on the op bench (615.9 mV at tt, from `signoff sim` on a patched copy).
       The start-up fault (the replica's feed on the sense input) moves the
       model bench's agreement figure to 13.1 mV at tt and is caught by
       model_agreement.
   * - D1
     - With plain cascodes on MP1 and MP2 the scratch build at tt, 1.8 V left
       their drains 22 to 29 mV off vx, and the ratio of Vref current to core
       current moved with temperature, about 140 ppm/C at Vref.
     - misses rows (drift, vref_trimmed)
     - MP1, MP2, MPV and MPI each have a cascode (MC1, MC2, MCVa with MCVb,
       MCI) driven by its own copy of the same gain stage (Xhold1, Xhold2,
       Xholdv, Xholdi). The MPV stage drives both of its cascode units.
     - Now: trim bench at every corner, and the op bench's print of every
       bank drain against vx (see A1).
   * - D2
     - The scratch build gave 55.9 dB at 1 kHz at tt. MNIN's drain sits at x,
       which follows vdd, and the nfet bias moved 3.2 mV/V because its feeder
       saw the whole supply. The OTA had to re-centre and left about
       1.3 mV/V at Vref.
     - misses a row at a corner (psrr)
     - MNIN has an lvt nfet cascode (MNC) on ncas. Every nfet bias sink (stage
       tails and sinks, IB1, the vx sink) sits below a cascode on ncas. nbias
       and ncas are fed by the bank copies MPX and MPB, whose pfet cascodes
       take the gate line y. Each supply path is budgeted at 0.2 mV/V or less.
     - Now: psrr bench at every corner. The signoff run at commit 5f6bb1f
       gives 56.7 dB at tt and 59.2 dB at fast_hot, and 52.4 dB at slow_cold,
       which misses the row and is listed in signoff/pending.
   * - D3
     - A Cx from the sensed drain to vss feeds supply ripple into the Vref
       branch, where the OTA does not see it (1 pF gave 52.2 dB at 1 kHz in
       the scratch build). It also lowers the super-cascode loop's second
       pole.
     - misses a row (psrr)
     - In every gain stage Cx (mim, about 0.53 pF) is placed across the
       inverting stage, in series with a res_xhigh_po that moves the Miller
       zero out of the right half plane. vx is decoupled to vdd. Cx is the
       same in every stage and is meant to exceed the Cgs of the largest
       load, the two MPV cascode units.
     - Now: psrr and stability benches at every corner.
   * - D4
     - The input loop and the super-cascode loops lie inside fvf_mirror. Once
       it is drawn signoff simulates its extracted netlist, which a deck can
       probe but not split, so the phase-margin rows have nowhere to break
       the loops.
     - blocks two rows (input_loop_phase_margin, output_loop_phase_margin)
     - fvf_mirror brings out each loop as a pair of ports, the stage output
       and the gate it drives (ino and ing, c1o and c1g, c2o and c2g, cvo and
       cvg, cio and cig). lemtrimref_loops also brings out the OTA loop (ctlo
       and ctl), and lemtrimref joins every pair.
     - Now: stability bench, with a voltage and a current probe on each pair,
       on the extracted mirror, whose layout labels each pair as two ports.
   * - D5
     - A plain .op of the whole circuit failed gmin and source stepping, and
       the silent transient fallback returned vref = 406 mV. Currents at the
       end of a transient scattered by 2 % under the default integration, and
       a trim bench built from 80 us transients would take about 90 minutes
       for 23 runs.
     - misses rows silently, CI time
     - Every signoff deck uses method gear, and the decks that work at a DC
       point use the checked point of A4, from optran with every source on at
       once. A supply ramp inside optran gave a false point at slow_cold.
     - Now: the dead operating point cases of A4, and the run time printed by
       .ci/run. The trim bench reads every code from the taps of the string
       at one start-up transient, then reaches each supply and temperature by
       a node set from the neighbouring point (R3), with the window and jump
       checks on every point.
   * - S1
     - The design is centred on a simulator error. ngspice drops the body
       coefficient that adds about +50 ppm/C in silicon, so a part that just
       meets the budget in simulation (5.2 mV trimmed error, 1.5 mV bow)
       becomes 7.2 mV and 53 ppm/C in silicon.
     - misses rows in silicon (vref_trimmed, drift)
     - R2/R1 is centred midway, about -25 ppm/C in simulation and +25 ppm/C in
       silicon. R1 in bgr_core has its length set for that tilt. Project rows
       are to hold the model's silicon estimate to 50 ppm/C and 6 mV. Note
       that the tilt spends about 1 mV of the trimmed-error table, more than
       its 0.8 mV reserve.
     - Now: trim bench on the tilted core. In the whole signoff run at
       commit 20476e0 the box drift is 31.6, 34.1 and 14.4 ppm/C at tt,
       slow_cold and fast_hot and the trimmed error at most 2.0 mV. The
       model's silicon estimate is 42.0, 44.1 and 54.6 ppm/C, so the project
       row silicon_drift misses at fast_hot and is listed.
   * - S2
     - At ss, -40 C, 1.62 V with low resistors and 6 mV of adverse tap
       offset, the start-up can hang, because the pull-down on y has no
       stated minimum current.
     - blocks the design at one crossing
     - The start-up no longer relies on the pull-down alone. MPD (nfet 0.42 um
       by 10 um) lowers y, and while the start-up runs a pfet pulls ctl up, so
       that MNIN adds its current even when the OTA's offset opposes it.
     - A start-up run at that crossing with 6 mV of adverse offset, run
       outside CI and recorded in the design note "Start-up at the extreme
       crossings".
   * - S3
     - Mismatch is sampled at tt only, so a slow or fast part can exceed
       ±6 mV while every row is met.
     - misses a row unseen (vref_trimmed_mismatch)
     - The 20 samples are to run at all three corners, as project rows,
       because signoff samples a row without corners at tt only. This takes
       the trim bench from 23 to 63 runs.
     - Now: the project row vref_trimmed_mismatch_corners, 20 samples at
       slow_cold and at fast_hot. The case held on the first circuit (7.4 mV
       on one slow_cold sample). After R1 the worst sample is 3.73 mV at
       slow_cold and 3.30 mV at fast_hot (whole run at commit 20476e0).
   * - R1
     - Untrimmed spread of 12.4 mV sigma at tt, against 5 mV in the plan.
       Over the 20 signoff seeds the OTA's closed-loop offset gives 10.7 mV,
       nearly all from its nfet load (60 um2 a device), whose mismatch the
       pair's degeneration multiplies by the ratio of the load's gm to the
       pair's. Sample 17 lies beyond the trim's reach and misses by 7.44 mV
       at slow_cold.
     - misses a row (vref_trimmed_mismatch_corners)
     - The load has four times its area (w=12 l=20) and a resistor under each
       device (50 kOhm then, 75 kOhm since E1), MNIN the same degeneration
       scaled to its current, and the degeneration resistors the core's
       5.73 um width. A longer load in
       series cut the spread further but put a pole near the OTA loop's
       crossing (design note "OTA load, loop speed and start-up").
     - Now: trim bench on 20 samples at each corner. Whole run at commit
       20476e0: 7.6 mV sigma at tt, worst trimmed sample 3.82, 3.73 and
       3.30 mV. The project row code_margin misses on one sample (code 1 at
       slow_cold) and is listed.
   * - R2
     - PSRR 52.4 dB at slow_cold. The OTA tail pfet is near triode at
       1.62 V, so the supply enters at DC, and the OTA loop has only 30 to
       36 dB of gain.
     - misses a row (psrr)
     - The pair sat in n-wells tied to its own sources, which lowered its VSG
       by about 60 mV and kept the tail saturated. Since E1 the wells are on
       vdd and the degeneration is halved, which keeps the tail 101 mV in
       saturation at slow_cold. The stability bench prints the OTA loop's
       gain at 10 Hz and its crossing.
     - Now: psrr bench at every corner, 62.1, 58.9 and 58.0 dB on the
       extracted core (whole run at commit 20476e0), and 69.4, 58.7, 74.5
       and 68.4 dB at four corners with the OTA of E1 (whole run of record
       at commit 8d1ceb4). The loop's gain at
       10 Hz is 14.1 dB at fast_hot against 34.5 dB at tt, because the pair
       has about 0.13 V of VSD there.
   * - R3
     - The trim bench takes a start-up transient at every temperature, 33 a
       run and most of CI's time, and could not sweep a working circuit at
       fast_hot, -40 to -15 C.
     - blocks the design
     - Continuation: node sets from the neighbouring point, a 90 mV supply
       step and a 12.5 C temperature step, the code pins and trees left out of
       the node sets when the codes change, and a failed point taken again in
       two halves and then from a start-up transient (design note "Trim bench
       by continuation").
     - Now: every trim run of the whole run passes, 63 runs with 6 retried
       points and no fallback, about 35 s a run at tt.
   * - R4
     - Start-up at slow_cold releases only after the ramp, restarts several
       times, overshoots to 640 mV and settles 18.2 us after the ramp
       against 20 us, and no row samples it.
     - margin risk (startup_settle)
     - The faster OTA loop of R1 settles the start-up 12.8 to 16.2 us after
       the ramp. Seven start-up changes (clamped pull-ups, hysteresis, a filter on the start node) did not
       give one release and 12 us at every corner together with the slow_cold
       samples (design note "Start-up settling, attempts").
     - Now: the project rows of E7 and X1. One release within 12 us is not
       met on every ramp and is listed, with 26 attempts in the design note.
       The 20 samples settle in 10.8 to 13.0 us at slow_cold and 10.2 to
       15.9 us at fs_hot (signoff run of commit 79a9deb). The crossing ff,
       85 C, 1.98 V, res high took 21.8 us with the first OTA and 17.8 us
       on the netlists of commit d782220 (schematics, scratch run of the
       crossings script's cases).
   * - R5
     - Rx and RB are 0.69 um res_xhigh_po against 5.73 um in the core, so
       the vx drop is no exact resistor ratio over the resistor corners.
     - margin risk
     - Rx and RB are 5.73 um wide, at the same resistance.
     - Now: the op bench prints every bank drain against vx at each corner
       (0.22 to 0.29 mV).
   * - R6
     - The mirror's transfer is taken into 10 kOhm and 0.5 V with no
       capacitance on iref, while the next stage is a bias input.
     - margin risk (mirror_peaking)
     - Every whole-circuit bench loads iref with an nfet diode (w=32 l=2,
       near 0.5 V at 2 uA) and 200 fF of wiring. The iref bench keeps its
       forced sweep and adds the wiring.
     - Now: stability, op and iref benches. Peaking is 0 dB at every corner.
   * - R7
     - Noise 1.85 to 1.88 uV/rtHz at 1 kHz with no breakdown.
     - stretch row
     - The load change of R1 cuts the OTA's part. Q1's flicker noise is now
       the largest term.
     - Now: make noise-contributors, the five largest devices before and
       after R1 (design note "Noise contributors at 1 kHz"): 1876 and
       1199 nV/rtHz at tt on the schematics. The stretch row prints 1101 to
       1256 nV/rtHz on the extracted core.
   * - E1
     - At fs (slow nfets, fast pfets), 85 C, 1.98 V the OTA pair sits in
       triode (VSD 53 to 55 mV against a VDSAT of about 0.1 V), because a
       fast lvt pair over a slow load leaves it about 40 mV at a 0.378 V tap.
       The loop gain at 10 Hz is below 0 dB, PSRR 38 dB, the start-up takes
       35 us and the trim bench stops on a real step. At fast_hot the loop
       has 14 dB. The signed-off corners never reached a skewed MOS corner.
     - misses binding rows inside the specified range
     - fs_hot joins the locked corners and every project row that lists
       corners. The pair's n-wells go on vdd, whose body effect lifts the
       pair's sources 0.22 V at fs_hot and 0.08 V at slow_cold. The pair is
       w=60 l=10 a side, half the former area, so that the wells' coupling
       into the taps keeps PSRR above 55 dB. The degeneration is 38 kOhm a
       side for tail headroom at slow_cold, the load sits over 75 kOhm and
       MNIN over 50 kOhm for the offset, and 11 pF compensates (design note
       "OTA at every corner", with its attempts).
     - Now: project rows ota_loop_gain (at least 30 dB, stability bench) and
       ota_saturation (at least 50 mV, op bench, whose log names the device)
       at every corner. In the whole run of record, a clean clone of commit 8d1ceb4 under .ci/run, 2026-12-26: loop gain 36.6, 36.9, 34.9 and
       32.0 dB at tt, slow_cold, fast_hot and fs_hot (40 dB not reached,
       listed), smallest margin 412, 101, 247 and 165 mV, PSRR 69.4, 58.7,
       74.5 and 68.4 dB, start-up 16.4, 16.4, 8.7 and 18.1 us, every locked
       row met at fs_hot. What R1 won is partly lost: the untrimmed sigma of
       the 20 samples at tt is 8.05 mV against 7.6, and the worst trimmed
       sample is 3.82, 4.25, 5.65 and 4.18 mV against 4.5 (the locked 6 mV is
       met). Both are listed. The noise on the silicon bench at tt is 1367
       nV/rtHz against 1538 before.
   * - E2
     - ngspice builds the res_xhigh_po body as a behavioural resistor and
       drops its temperature coefficient and thermal noise. With both put
       back in every resistor the b1222be design drifted 48.5, 47.9 and
       85.2 ppm/C, and the model's silicon estimate, which restored R1, R2
       and R3 only, read up to 30.6 ppm/C low.
     - misses the drift row in silicon, noise understated
     - The command bench silicon (lemtrimref/silicon_bench.py) writes at run
       time a renamed copy of the kit's resistor cells with the body's
       coefficient, re-expanded about 27 C, and a noise-only branch of
       4kT/R(T), renames every instance of the netlist it is given, and runs
       the trim sweep and a .noise at every corner. It replaces the model's
       silicon estimate and its rows (design note "Python model").
     - Now: tests/test_silicon.py, the one-resistor check against the kit
       (27 C value, body ratios at -40 and 85 C, noise at -40 and 85 C),
       which the bench also runs at the start of every run. Rows
       drift_silicon and vref_trimmed_silicon at every corner and the
       stretch row noise_silicon_1khz. In the whole run of record, a clean clone of commit 8d1ceb4 under .ci/run, 2026-12-26: 46.0, 47.6, 46.2 and
       46.9 ppm/C, 2.64, 2.44, 2.83 and 2.18 mV, and 1367, 1438, 1331 and
       1332 nV/rtHz (stretch, missed and listed). The re-biased OTA took the
       silicon drift at fast_hot from 85.2 to 46.2 ppm/C. With the slope
       field (P2 to P4) and each part trimmed by the two-field procedure,
       the signoff run of commit fc21d7f gives 14.4, 12.7, 15.0 and 12.6
       ppm/C, 0.78, 0.54, 0.93 and 0.73 mV, and the stretch row
       drift_silicon_25 (25 ppm/C) is met.
   * - E3
     - iref is flat in simulation but runs about +2500 ppm/C in silicon
       (1.46 to 2.71 uA over the corners), and the datasheet showed neither.
     - integration risk
     - The silicon bench prints the iref and supply-current range of its
       sweep and writes the curves, and the datasheet gives both views at
       every corner with a plot and a note for the stage that iref feeds.
     - Now: datasheet section "Reference current and supply current over
       temperature", from `make datasheet-runs` at commit 8d1ceb4.
   * - E4
     - `make run` failed on a fresh clone, because the op bench needs the
       layouts.
     - a new user cannot run the main job
     - `run` depends on `layout`, and .ci/run runs `make run` on its clean
       checkout before `make test`.
     - Now: .ci/run, in the whole run of record, a clean clone of commit 8d1ceb4 under .ci/run, 2026-12-26.
   * - E5
     - The OTA block row measured the gain with its inputs at 0.5 V, where
       the taps sit near 0.378 V at 85 C, so it hid E1.
     - a block row that does not measure the block as used
     - The block bench holds the core (bgr_core's schematic) at its balance
       with a servo and drives the OTA's differential ramp about the core's
       own tap level through the taps' source resistance, and prints the tap
       level.
     - Now: signoff/ota.toml at four corners. In the whole run of record, a clean clone of commit 8d1ceb4 under .ci/run, 2026-12-26, the block
       passes at every corner. On the OTA of commit 392f07c the same bench
       read 26.0 dB at fast_hot and -2.6 dB at fs_hot.
   * - E6
     - A point that continuation, two half steps and a fresh start-up
       transient all give alike was still called false, so a real miss
       showed as "not measured".
     - hides a miss
     - Such a point is kept, left for the rows to judge and counted as
       jump_points. Tries that disagree still stop the run.
     - Now: tests/test_trim_bench.py, a real step of 4 mV that is kept and
       two disagreements that fail. On the OTA of commit c927f0e the trim
       bench then printed 8.94 mV and 82.5 ppm/C at fs_hot where it had
       stopped (design note "Trim bench by continuation").
   * - E7
     - The start-up overshoots at every power-up, to 713 mV at tt and 748 to
       921 mV at fs_hot, and settles in 21.8 us at ff, 85 C, 1.98 V with
       passives high. No row bounds the peak.
     - misses a binding row at a crossing, integration risk
     - While the start-up runs, the OTA ties its output to its diode node
       (XMTIE), so ctl follows the tail current and MNIN carries the bank's
       share of the working point at every current, and the pull-up on ctl
       is 3.5 um long (2 to 5 uA). One release within 12 us is not reached:
       the follower's 0.5 uA bias slews the gate line's 20 pF slowly, and
       the OTA moves ctl through 11 pF with a small differential current
       (design note "Start-up settling, attempts", 26 attempts). Since X1
       a Widlar-fed replica of the OTA load presets ctl through a follower
       in place of the pull-up.
     - Now: project rows startup_peak, startup_settle_12us (aim 8 us as a
       stretch row) and startup_releases at every corner over ramps of 1,
       10, 100 and 1000 us, the same on 20 samples at slow_cold and fs_hot,
       brownout rows and wake-up rows. Signoff run of commit 79a9deb,
       2026-12-27: every peak under 632 mV with the MIM on vref, and 660 mV
       is met everywhere; settling 7.4 to 14.2 us after the 1 and 10 us
       ramps and one release on each, but 2 or 3 releases on some 100 us
       and 1 ms ramps, listed; the locked 20 us is met at every corner.
   * - E8
     - The 3 x 3 pnp array has no dummy ring, so every Q2 unit is an edge
       device and Q1 the only interior one, and edge effects add a
       systematic Q1 to Q2 mismatch.
     - margin risk
     - bgr_core is redrawn as a 5 x 5 array: Q1 in the middle, the eight Q2
       units around it, and sixteen dummy units (every terminal on vss)
       outside, so that every active unit has a neighbour on each side.
     - Now: bgr_core's configuration, DRC and LVS at four corners (74
       devices and 20 ports), and its layout fault (a Q2 emitter left off
       its strap) caught by LVS. Signoff run of that configuration on
       commit 988cdf4, 2026-12-26: SIGNOFF PASS.
   * - P1
     - In power-down a 0.15 um pfet with its gate high leaks 37 nA at
       fast_hot, so the trim pins' inverters alone would take 227 nA with
       every pin high, and MPI with its cascode still sources 1.9 nA into
       iref at fs_hot.
     - misses the power-down rows
     - The enable pin en drives switches in the blocks they act on: y,
       ing and the output cascodes' gates to vdd and nbias, ncas and MPI's
       drain to vss in the mirror, ctl to vss in the OTA, and the start-up's
       feeds, whose gates sit on enb. The en buffer and the trim pins'
       inverters are 0.5 um long (design note "Power-down and the enable
       pin").
     - Now: project rows pd_current_tt (10 nA), pd_current (200 nA),
       pd_vref and pd_iref at every corner with every trim pin low and
       every pin high, and the fault powerdown_feed_left_on, caught by
       pd_current_tt. Signoff run of commit d782220: 0.48, 0.35, 5.6 and
       16.5 nA at tt, slow_cold, fast_hot and fs_hot, vref under 0.8 mV,
       iref under 0.03 nA.
   * - P2
     - A slope switch in series with R1, or across part of it, carries the
       branch current, and a transmission gate there is 7.05 kOhm at
       slow_cold, -40 C and 0.35 kOhm at 85 C, about 350 ppm/C of vref.
     - misses drift at slow_cold
     - The slope field's switches carry no DC current. A 4-bit tree of lvt
       nfets in the trim block picks which of sixteen joints of a short
       tap string in R2B the OTA's inverting input sees (design note
       "Slope trim field").
     - Now: rows drift and drift_silicon at every corner after the
       two-field procedure, slope_code_margin on the 20 samples at every
       corner, and the fault slope_bits_crossed (the tree's first and last
       levels on each other's bit), caught by function_typical.
       Signoff run of commit fc21d7f, 2026-12-26: drift 18.7, 18.4, 23.2
       and 18.7 ppm/C and drift_silicon 14.4, 12.7, 15.0 and 12.6 ppm/C at
       tt, slow_cold, fast_hot and fs_hot; the fault caught.
   * - P3
     - A slope step moves vref at 27 C by 0.18 to 0.22 mV per ppm/C, so a
       slope trimmed after the vref code undoes the vref trim, and a large
       slope correction can push a part out of the vref field's reach.
     - misses code_margin and the trimmed-error rows
     - The procedure sets the slope code first and the vref code after it
       at the chosen slope code. The step is not neutral at 27 C (about
       -3 mV a code). The vref field's reach is checked after both trims
       instead, and in the simulated samples the slope trim moves a part
       towards 600 mV, because the OTA's offset shifts the value and the
       chord together.
     - Now: code_margin and slope_code_margin on the 20 samples at every
       corner, and the model's share of 10,000 draws that either field
       cannot reach. Signoff run of commit fc21d7f: code_margin 5 to 15 and
       slope_code_margin 1 to 7 on the samples, trimmed error 0.86 to
       2.98 mV on them; the model's 10,000 draws leave 0.01 to 0.03 %
       that either field cannot reach.
   * - P4
     - At 27 C both views are the same circuit, so a slope code from 27 C
       data alone cannot serve both, and nulling the chord from 27 to 85 C
       leaves 48.7 ppm/C at tt from the curvature.
     - misses drift or drift_silicon
     - Two test temperatures, 85 C and 27 C. Each part is trimmed to the
       chord that levels both ends of the box for its view's curvature
       (c (27 + 40) from 27 to 85 C), with its view's step per code. The
       hot insertion costs the tester a second temperature and one stored
       reading per part.
     - Now: the trim bench and the silicon bench run the procedure on
       their own circuits, and the model on its draws. Signoff run of commit fc21d7f: slope code 10 (9 at fast_hot) in the
       kit as simulated and 4 in the silicon view at every corner, from
       chords of -69.0 to -61.6 and +20.2 to +23.0 ppm/C.
   * - P5
     - The slow ramps at a 20 ns step and 20 samples at two corners would
       add about 17 minutes to CI.
     - misses the 30-minute CI
     - The startup bench caps its step at 200 ns on the 100 us and 1 ms
       ramps and uses 50 ns on the fast ones, the wakeup and brownout
       benches use 100 ns, which gave the same figures as 20 ns at tt, and
       the samples run on the 10 us ramp only.
     - Now: .ci/run prints its time. On a clean clone of commit 2e711d8,
       2026-12-26, it took 1611 s, 1279 s of them in the spec rows of
       lemtrimref.
   * - X1
     - Start-up at ss, 85 C, 1.62 V, passives high: 22.8 us, 25.2 us unloaded.
     - misses startup_settle
     - Widlar-fed preset of ctl; pull-down stopped by a bank copy.
     - Now: row startup_settle_slow_hot, 13.1 and 10.2 us (signoff run of commit 79a9deb).
   * - X2
     - PSRR 54.3 and 53.3 dB at ss and sf, -40 C, 1.62 V.
     - misses psrr at crossings
     - a-side replica switches; tail headroom remains.
     - Now: row psrr_crossings, 54.8 and 53.9 dB (signoff run of commit 79a9deb), listed.
   * - X3
     - The datasheet's load, peak, wake-up, brown-out and crossing conditions were looser than the runs'.
     - misleads a user
     - Conditions stated as the benches run them.
     - Now: datasheet and the design note "Benches at the crossings".

The first review also worked through the OTA loop sign, the PMOS orientation of
the FVF input and its DC levels at tt, the OTA's input and output range at
both extreme corners, the trim arithmetic (codes 0, 16 and 31 give 568, 600
and 630 mV), the transmission gates at slow_cold, leakage at 85 C, the pnp
saturation-current mismatch, iref at 0.1 V, the zero-current state and the CI
time, and found no fault there.
