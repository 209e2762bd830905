================================================================================
Agrella design review
================================================================================

1. Findings
===========

The plan and the circuit as built were reviewed four times: the first plan (R1-R9 and the
lesser findings), the first landing on the schematic (R10-R15), revision 2 of the plan for the
DC-offset loop (R16-R20) and the signed-off design with its core extracted (R21-R23). Each row
below gives the failing case, its severity, the fix or the reason for none, and the run that
covers it. A run is named by its bench, corners and commit; "sign-off run" is a whole
``signoff run signoff/agrella.toml`` in a fresh clone by ``.ci/run``, with the core extracted.

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Maximum gain est. 7-8 dB at code 12 (M1 body effect, load losses left out of the gain line)
     - serious
     - M1 in an isolated p-well with its body on X; PMOS units L=2 for the load's output resistance
     - ac.gain_max_db and fvf_gain at every corner (sign-off run)
   * - R2
     - Follower window closes at code 0, ff_hot, 300 mVppd out (HD3 est. -30 to -38 dBc)
     - serious
     - 0.15 V level shift Y1 to Y2; the replica centres X at 0.632 Y2
     - sfdr at codes 0, 6, 12 at every corner (sign-off run); windows bench win_m1_mv, win_m2_mv
       (``make windows``)
   * - R3
     - Output stack at ss_cold, code 0 trough 0.825 V: cascode out of saturation
     - serious
     - Switch pair under per-branch cascodes; node A held at X by vcasn
     - ac step rows at every corner (sign-off run); windows bench compliance_mv
   * - R4
     - Common-mode loop across the 4:1 load change (est. 26 deg at code 0)
     - serious
     - PMOS partners switched by the gain pins; the CMFB trims a fixed share
     - stab.pm_cm_deg at every code and corner (sign-off run); codes bench cm_excursion_mv
   * - R5
     - Gate bias settles in tens of microseconds; a startup bench that plays its tone early fails
       for the wrong reason
     - serious
     - Startup waits 160 us; every transient bench voids itself when gp or gn is more than 5 mV
       from vgate as its window opens (benches/gate_check.ctl)
     - startup.gain_db at every corner (sign-off run); tests/test_gate_check.py
   * - R6
     - Bandwidth est. 95-114 MHz at ss_hot: a pole at Y
     - serious
     - I1 = 360 uA with RS = 1.15 kohm, short units, C_Y budget
     - ac.bw_mhz at every corner (sign-off run); stab ugf_fvf_dm_mhz
   * - R7
     - Noise sum wrong, est. 23 nV/rtHz at ss_hot
     - serious
     - Device-by-device sum with the kit's noise model; mirror unit L=1.2
     - noise.vn_in_nv at ss_hot with the five largest contributors (sign-off run)
   * - R8
     - CMFB and replica servo saturate at ss_cold, 1.62 V
     - serious
     - lvt loads, partners and CMFB pair; a two-stage replica servo
     - stab margin_cmfb_mv, margin_servo_mv, vdd_minus_vgate_mv at every corner (sign-off run)
   * - R9
     - SFDR tone sized from nominal gain runs 20-30 % under 300 mVppd at code 0
     - serious
     - The sfdr deck measures its code's gain at 20 MHz and sizes the tone from it
     - sfdr vout_mvppd in every run (sign-off run)
   * - lesser
     - CI time est. 17-40 minutes
     - lesser
     - See R23
     - R23
   * - lesser
     - Output common mode follows the input common mode
     - lesser
     - Stated in the datasheet, with the output common mode at input common modes of 0.8 to
       1.0 V
     - idle bench vocm_vicm_* (sign-off run, tt); datasheet section 6
   * - lesser
     - Follower halves couple through RS
     - lesser
     - The follower loop is broken differentially and in common mode; the lesser margin counts
     - stab pm_fvf_dm_deg, pm_fvf_cm_deg (sign-off run)
   * - lesser
     - Complementary switch edges can leave both switches off
     - lesser
     - Drivers with strong pull-up and weak pull-down overlap the turn-off edge; on the turn-on
       edge both are off for ~160 ps and node A recovers within the step
     - codes bench node_a_glitch_mv (sign-off run)
   * - R10
     - Replica servo tail and vcasn source out of headroom at 1.62 V; V(A) - V(X) 9-15 mV
     - serious
     - Low-Vdsat MST and MCB0 on their own line; V(A) - V(X) target 5 mV
     - stab margin_mst_mv, margin_mcb0_mv, margin_mp2_mv, va_minus_vx_mv at every corner
       (sign-off run). Margins met. V(A) - V(X) 1.4-3.6 mV at four corners and 7.2 mV at ss_cold (integration commit caad575): the 5 mV target is missed at ss_cold
   * - R11
     - CMFB tail sources at +11 mV at ss_hot
     - serious
     - Tail margin >= 100 mV at ss_hot
     - stab margin_tail_mv at every corner (sign-off run). Met: 133.5 mV least (ss_cold), 167.5 mV at ss_hot with the new CMFB (integration commit caad575)
   * - R12
     - Output cascode 32 mV and I1 source 20 mV of margin at ss_hot, code 0
     - serious
     - PMOS unit W=8 L=2; cascodes L=0.25; target >= 50 mV for the output cascode at ss_hot and
       ss_lowrc
     - windows bench win_cas_mv, win_i1_mv (``make windows``, schematic, nine corners). Missed before this issue: 39.3 mV at ss_hot, 47.6 mV at ss_lowrc (windows bench, commit 49f04ae); the output cascode, vcasn and X did not change in this issue.. After this issue (windows bench, schematic, commit caad575): 48.9 mV at ss_hot, still 1.1 mV short, and 57.0 mV at ss_lowrc, met; the tighter output common mode moved them
   * - R13
     - Wire loads missing; bw 124.8 to 112.7 MHz at ss_hot with realistic loads
     - serious
     - The core drawn and extracted; floorplan estimates on the other blocks' nets
     - ac.bw_mhz on the extracted core at every corner (sign-off runs of both configurations)
   * - R14
     - Output common mode 90 mV off after a 1 dB step; full jumps far worse
     - serious
     - Partners switched from each segment's own driver; target within 60 mV 20 ns after any
       change
     - cmstep bench cm_20ns_mv (``make cmstep``, nine corners). Met at tt (49.3 mV after the 0 -> 12 jump) and ss_cold (30.9 mV), missed after the full jumps elsewhere: 60.2 to 138.0 mV at the other three corners and four crossings, while every 1-code step stays within 31 mV (integration commit caad575; was 78.9 mV at tt and 216 mV at ss_cold)
   * - R15
     - Replica divider current, vcasn undecoupled, node-A glitch, idle current unexplained
     - lesser
     - Divider current returned; 3.2 pF on vcasn; the glitch and the idle current answered
     - stab, codes, idle benches (sign-off run)
   * - R16
     - DC-offset servo corner 8-100 kHz instead of 2-10 kHz
     - serious
     - Gm1 a weak-inversion pair of ~4 uS (W=20 L=15, 0.17 uA a side) into 20 pF, Gm2 degenerated by 4 kohm (failures F29 for the fast mode)
     - dcoc_loop bench at every corner: the servo loop's unity gain by Tian's method at codes 0 and 12 in both modes (rows dcoc_fhp_low, dcoc_fhp_high, dcoc_fhp_fast), and with a 300 mVppd tone from the integrator's slope (dcoc_fhp_tone, dcoc_fhp_tone_fast) (sign-off run). Design runs of the second cut: 4.0-7.2 kHz normal, 88.6-140.2 kHz fast
   * - R17
     - A fast window on every code change cuts the input and kicks it back
     - serious
     - The logic opens the gate switches' window only at wake-up (reset release, pd falling); a code change opens none
     - logic bench (code changes during and after windows against the reference model); codes bench with the logic's pins (its 4.5 us show no window after the 8-cycle wake-up); the codestep design bench (``signoff sim design/agrella_design.toml codestep --corner tt``, as ``make codestep`` runs it at tt and ss_cold) on commit b3af199: peak output 150.7 mV before and 133.5 mV after the change (full scale 150 mV a side of zero, +10 % is 165 mV); the offset, averaged over each 200 kHz period, decays smoothly from the run's start (-4.2, -3.1, -2.0, -1.4, -0.95, -0.62 mV in successive 5 us windows, the change at 5 us) with no step at the change
   * - R18
     - The servo's input pair on the outputs loads and distorts them
     - serious
     - 200 kohm res_xhigh_po before each Gm1 gate; cascoded partners and a smaller injection pair (failures F30)
     - ``make dcoc-cost`` on commit b3af199 (ac and sfdr at tt and ss_hot with the servo in place and removed, design/agrella_dcoc_removed.toml): bw -2.4 % at tt and -1.6 % at ss_hot; SFDR at code 0 -0.21 dB at tt and -0.44 dB at ss_hot, up to -0.53 dB at code 6 (failures F32: the 2 % and 0.3 dB targets are missed narrowly)
   * - R19
     - Injection range +/- 24 mV instead of +/- 48 mV
     - serious
     - Tail I_T = 54 uA with PMOS partners of 27 uA a side, on with dcoc_en
     - dcoc_loop range_mv at every corner (row dcoc_range, 45 mV; 48.4 mV least at ff_cold in the design run of the second cut); dcoc bench residual over 30 samples (row dcoc_residual; 1.02 mV worst at tt in a local ``.ci/run`` of b3af199, whose sign-off had not ended at the stop)
   * - R20
     - Power-down release and dcoc_en rising start no fast window
     - serious
     - pd is an input of the logic: its fall starts the wake-up window, dcoc_en rising starts dcoc_fast for N_ACQ cycles, dcoc_en is low while pd is high
     - logic bench (pd pulses, dcoc_on toggles, resets mid-run against the reference model; failures = 0); startup bench, driven by the logic, from the supply ramp (gates and offset settling times). A wake-up bench from pd waits for the power-down mode (step 7)
   * - R21
     - Output common mode over 30 mismatch samples: 79.7 mV at tt (2 of 30 over 60 mV), 83.7 mV
       at ss_cold, 74.7 mV at ff_hot
     - serious
     - The CMFB pair undegenerated on one tail, into a current-mirror stage that passes 1/16 of its current to vcmfb, so the Miller caps still compensate the loop (failures F24). pm_cm 75.1 deg least (ff_cold)
     - Row vocm_mc (dc bench, 30 samples at tt, sign-off run); ``make mc-dc`` at ss_cold and ff_hot; stab pm_cm at every corner. Worst over 30 samples 16.1 mV at tt, 15.3 mV at ss_cold, 26.2 mV at ff_hot (sigma 7.2-7.6 mV, was 31 mV); the sign-off figure is in the README.
   * - R22
     - SFDR at code 0 hangs on the output common mode: 43.2 dBc at ss_cold at 0.9 V, 54.6 at 0.8 V
     - serious
     - The term is the dumping segments' output cascodes, whose sources followed the output below vcasn - Vth; their gates now go to vss while the segment dumps (failures F25). The core was redrawn (54,233 um2)
     - sfdr at codes 0, 6, 12 at every corner (sign-off run); sfdr_cm design bench (SFDR against the output common mode); crossings and ``make mc-sfdr``. Code 0 at the crossings 44.9 (ss_lowrc, under the 45 dBc target) to 58.0 dBc; 52.9 dBc least over 10 samples at tt and ss_cold (doc/crossings.md).
   * - R23
     - The sign-off costs ~450 CPU-minutes, 71-76 minutes on 8 cores
     - serious
     - Operating-point guesses, KLU on ac and transients, step limits only where figures are read, one SFDR code a run, the mismatch rows on the short dc bench (section 2)
     - The closing CI run (section 2 and the README). CI run of commit b65f3ba in a fresh clone on 8 cores: ``make check`` 1,159 s of wall time and 110.9 CPU-minutes (was 71-76 minutes and ~450 CPU-minutes)
   * - R24
     - Documents: the model's usage line lacks the servo pins; transistor rows read as schematic; 20 us stands as settling at ss
     - lesser
     - Usage line from the model's pins; a source column; "not within 20" with the mV left
     - tests/test_datasheet.py, tests/test_readme_results.py

2. Sign-off time (R23)
=====================

The CPU time of each bench was read from single ``signoff sim`` runs of each bench at tt and
ss_cold (user plus system time, one ngspice thread a run, the core extracted) and multiplied by
the number of runs that the sign-off makes of it. The table gives the estimate before and after
the deck changes below; the closing CI run's own wall and CPU time are in section 4.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run, before
     - CPU s a run, after
     - CPU minutes, before and after
   * - ac (5 corners, 30 samples, 5 for the fault, 5 in the core's configuration)
     - 45
     - 98 (tt), 115 (others)
     - 41 (tt), 46 (ss_cold, ff_cold), 80 (hot)
     - 77 to 35
   * - sfdr (13 codes at tt, 3 at each other corner)
     - 25
     - 159 (tt), 168 (others)
     - 42 (tt), 54 (others)
     - 68 to 20
   * - dc (30 samples)
     - 31
     - 27
     - 17
     - 14 to 9
   * - stab
     - 5
     - 460 (tt), ~535 (others)
     - 131 (tt), 142 (ss_cold, ff_cold), 535 (hot)
     - 43 to 25
   * - startup
     - 5
     - 819-836
     - 78-84
     - 69 to 7
   * - tran
     - 5
     - 206-219
     - 43-48
     - 18 to 4
   * - codes
     - 1
     - >= 888
     - 326
     - 15 to 5
   * - model (bench and its fault)
     - 2
     - 445
     - 131
     - 15 to 4
   * - imd
     - 1
     - ~850 (estimate)
     - 197
     - 14 to 3
   * - idle, noise
     - 2
     - 125, 45
     - 88, 46
     - 3 to 2
   * - DRC, LVS, extraction, core fault, tests, logic, flow
     - 
     - 
     - 
     - ~10 (not measured alone)

Most of the time went into operating points and time steps. With only the fixture's gate guess,
Newton failed at almost every operating point and gmin stepping took about 6 s each (78 of the ac
bench's 98 s at tt, most of stab's 460 s). Each time step of the extracted circuit costs 28-37 ms,
and the decks forced 0.1 ns steps over whole tones, 5 ns over the startup bench's 160 us of gate
settling, and a breakpoint at every edge of the codes bench's 250 MHz clock.

The deck changes are operating-point guesses by supply (benches/nodeset.spice, the hot corners
still fall back on gmin stepping), the KLU solver on ac and transient decks (never on .noise),
a 0.5 ns step limit for the 20 MHz tones, 5 ac points a decade below code 12 (20 at code 12,
where bandwidth is read), a free step while the startup bench's gates settle with a breakpoint
grid of 2.5 ns from 159.9 us, and a clock in bursts around each code change in the codes bench.
The SFDR codes run side by side, one a run.

The figures of each changed deck before and after, on the same circuit (commit 1edadde, core
extracted), are these.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Before
     - After
   * - ac
     - tt
     - gain_max, step_min, step_max (dB), bw (MHz)
     - 9.96768, 0.876326, 1.04381, 157.416
     - 9.96768, 0.876327, 1.04381, 157.416
   * - ac
     - ss_cold
     - the same
     - 9.9048, 0.875726, 1.04298, 211.258
     - 9.90483, 0.875727, 1.04298, 211.26
   * - sfdr
     - tt, codes 12 and 0
     - sfdr_dbc
     - 82.142, 47.651
     - 82.132, 47.639
   * - sfdr
     - ss_cold, codes 12 and 0
     - sfdr_dbc
     - 72.125, 43.21
     - 72.106, 43.203
   * - tran
     - tt, ss_cold
     - gain_db
     - 9.8485, 9.8137
     - 9.8484, 9.8137
   * - startup
     - tt, ss_cold
     - gain_db
     - 9.8442, 9.8128
     - 9.8477, 9.8149
   * - stab
     - tt
     - pm_cm, pm_fvf, pm_replica (deg), vocm_err (mV)
     - 73.5709, 77.6573, 65.15, 7.98183
     - 73.5709, 77.6573, 65.1508, 7.98183
   * - stab
     - ss_cold
     - pm_cm, pm_fvf, pm_replica (deg)
     - 79.6911, 75.402, 62.1797
     - 79.6879, 75.402, 62.1797
   * - codes
     - tt
     - step_err (dB), cm_excursion (mV)
     - 0.1238, 102.453
     - 0.1238, 102.453
   * - dc, idle
     - tt
     - vocm_err (mV), idd (mA)
     - 7.9818, 2.17369
     - 7.9818, 2.17369
   * - noise
     - ss_hot
     - vn_in_nv
     - 17.6587
     - 17.6587
   * - model
     - tt
     - HD3 at code 0, model and transistors (dBc)
     - -47.76, -47.65
     - -47.75, -47.64
   * - imd
     - tt
     - im3 (model), code 6 model and transistors (dBc)
     - -49.73, -61.22, -63.35
     - -49.71, -61.21, -63.34

The ss_cold figures were not all run before the change at every bench: the ac and stab
"before" at ss_cold are from a first cut of the same decks, and the model and imd benches run at
tt only. Every change is within the tolerances (0.02 dB for gains and steps, 0.3 dB for SFDR,
1 % for bandwidth, noise and margins).

3. Design targets of revision 2
==============================

The architecture's targets for this revision are not limits. Where one is missed, its figure is
recorded here and in the failure notes.

.. list-table::
   :header-rows: 1

   * - Target
     - Figure
     - Run
   * - Output common mode over 30 samples within 60 mV at tt, ss_cold, ff_hot; 3 sigma <= 30 mV
     - met: worst 19.1 mV at tt (sign-off run), 15.3 mV at ss_cold and 26.2 mV at ff_hot; sigma
       7.2-7.6 mV
     - row vocm_mc; ``make mc-dc`` (commit caad575)
   * - pm_cm >= 60 deg at every corner and code
     - met: 75.1 deg least (ff_cold, code 12)
     - row pm_cm (sign-off run)
   * - SFDR >= 45 dBc at codes 0, 6, 12 at every corner and crossing
     - met at the five corners (50.9 dBc least, ff_hot code 0) and at three crossings; missed at
       ss_lowrc, code 0: 44.87 dBc
     - rows sfdr, sfdr_codes (sign-off run); ``make crossings`` (commit caad575); failures F26
   * - SFDR >= 45 dBc over 10 samples at tt and ss_cold
     - met: 52.95 dBc least (ss_cold, code 0)
     - ``make mc-sfdr`` (commit caad575)
   * - Stretch: SFDR >= 48 dBc at code 0
     - met: 50.9 dBc least (ff_hot)
     - row sfdr_low (sign-off run)
   * - R14: output common mode within 60 mV 20 ns after any code change, every corner
     - met at tt (49.3 mV) and ss_cold (30.9 mV); missed after the 0 <-> 12 jumps at ss_hot
       (87.0 mV), ff_cold (71.9), ff_hot (138.0) and at every crossing (60.2 to 96.7 mV); every
       1-code step within 31 mV at all nine
     - ``make cmstep`` (commit caad575); failures F17
   * - R12: always-on output cascode >= 50 mV at ss_hot and ss_lowrc
     - missed at ss_hot by 1.1 mV: 48.9 mV (was 39.3); met at ss_lowrc: 57.0 mV (was 47.6)
     - ``make windows`` (schematic)
   * - R10: V(A) - V(X) <= 5 mV at every corner
     - missed at ss_cold: 7.2 mV (1.4-3.6 mV elsewhere)
     - stab va_minus_vx_mv (sign-off run)
   * - Supply, noise and bandwidth no worse
     - idd 2.152 mA (was 2.174), noise 17.658 nV/rtHz (was 17.659), bw 134.33 MHz at ss_hot (was
       134.19)
     - rows idd, noise, bw (sign-off run)

4. The closing CI run
=====================

``.ci/run`` in a fresh clone of commit b65f3ba, with an empty HOME, on this machine's 8 cores:
``make check`` took 1,159 s of wall time and 6,475 s user plus 177 s system CPU time
(110.9 CPU-minutes), against the aims of 30 minutes and 200 CPU-minutes. Both configurations ended
SIGNOFF PASS, spec 24 of 24 items and faults 3 of 3. The run folders give each bench's share of
ngspice time (one thread a run, wall time of each run, summed).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run (minutes)
   * - ac
     - 35
     - 31.0
     - 1.6
   * - stab
     - 5
     - 19.0
     - 6.1
   * - sfdr
     - 25
     - 16.2
     - 0.8
   * - startup
     - 5
     - 7.2
     - 1.7
   * - dc
     - 30
     - 6.5
     - 0.3
   * - codes
     - 1
     - 5.4
     - 5.4
   * - tran
     - 5
     - 3.6
     - 0.8
   * - imd
     - 1
     - 3.2
     - 3.2
   * - model
     - 1
     - 2.1
     - 2.1
   * - idle, noise, flow, logic
     - 4
     - 3.5
     - 1.6

The faults took 152 s and the drawn core's configuration about 2 minutes. The CI run of commit
7e50e2e, the same circuit and decks with the records added, took 1,131 s and 108.6 CPU-minutes,
with both configurations SIGNOFF PASS and the same figures. On 2 cores the same
CPU time would take about 56 minutes.

