# Review table

The project's record of the design review's findings (the review of the plan, findings R1-R9 and
the lesser findings) and of later review cases, each with the test or run that covers it and its
status. "Run" names the bench and corners of the run that printed the figure; the figures of the
latest whole run are in the README's results table.

| finding | what must show it | covered by | status |
|---|---|---|---|
| R1 maximum gain short (body effect, load losses) | ac.gain_max_db at every corner; follower gain Vx/Vg printed | ac bench: gain_max_db, fvf_gain (code 12, 1 MHz); M1 body tied to X in the core; PMOS units L=2 for load ro | met at the five corners on the schematic (signoff run) |
| R2 follower window at code 0 | sfdr at code 0 at every corner; least Vds - Vdsat of M1 and M2 printed | sfdr bench: sfdr_low_dbc, win_m1_mv, win_m2_mv; 0.15 V level shift; replica sets X at 0.6 Y1r | sfdr row met at every corner; the stretch row sfdr_low (48 dBc) is not met everywhere (see signoff/pending and the README) |
| R3 output stack and mirror drain | steps at every corner; least compliance margin printed | ac bench step rows; idle bench compliance_mv; switch pair under per-branch cascodes; vcasn tracks X | met on the schematic (signoff run) |
| R4 CM loop across the 4:1 load change | stab.pm_cm_deg every code and corner; CM excursion and settling after each step | stab bench (Tian at vcmfb, all 13 codes); codes bench cm_excursion_mv, cm_unsettled_mv; partners switched by the pins; Miller-compensated CMFB | pm_cm met at every corner (65.2 deg least, commit 929dd8f). The codes bench at tt printed a CM excursion of 90 mV right after a step, settled to 0.7 mV within 100 ns: the partners and the segments do not switch at the same instant. Open: the excursion is not yet reduced |
| R5 gate bias settles in tens of us | startup.gain_db every corner, settling time printed; every transient bench checks gp, gn within 5 mV of vgate | startup bench (supply and bias ramp from 0, tone at 120 us, settle_us); tran, codes, idle, sfdr, sfdr_codes and startup include benches/gate_check.ctl, which voids the run when the gates are off by more than 5 mV (tests/test_gate_check.py) | met on the schematic (signoff run) |
| R6 bandwidth: pole at Y | ac.bw_mhz every corner; Y-pole estimate printed | ac bench bw_mhz; stab bench ugf_fvf_dm_mhz (the follower loop's unity gain, the Y pole's estimate) | met on the schematic (signoff run) |
| R7 noise sum | noise.vn_in_nv at ss_hot, five largest contributors printed | noise bench with tools/noise_report.py: vn_top1..5_nv, vn_rs_nv (the poly resistors do make noise) | met on the schematic at ss_hot (17.1 nV/rtHz); above the 15 nV/rtHz design target |
| R8 amplifier ranges at ss_cold | each amplifier's output margin to its rails, vdd - vgate, every corner | stab bench margin_cmfb_mv, margin_servo_mv, vdd_minus_vgate_mv; lvt pair in the CMFB, two-stage replica servo | printed at every corner (signoff run) |
| R9 SFDR tone sized from nominal gain | vout_mvppd within 300 +/- 10 mVppd at every code run | sfdr and sfdr_codes benches size the tone from an .ac run of the code; tools/spectrum.py prints vout_mvppd_code_N | printed; see the run logs |
| lesser: CI time | CI within 30 minutes | .ci/run prints its time | measured at the end of the issue (closing note) |
| lesser: output CM follows input CM; 0.85 and 0.95 V input CM at ss_cold outside CI | datasheet statement; a run outside CI | README pins table states it; one ngspice run outside CI at ss_cold, code 12, schematic netlists of commit b710bee with the fixture's input CM set to 0.85, 0.9 and 0.95 V (op and .ac): output CM 0.847, 0.896, 0.944 V; gain 9.89, 9.84, 9.77 dB | done once, outside CI (the deck is not kept); the datasheet is not built yet |
| lesser: follower halves couple through RS: break differentially | stab breaks the follower loop differentially | stab bench pm_fvf_dm_deg | done |
| lesser: complementary switch edges overlap | checked in the codes bench | codes bench node_a_glitch_mv (the smallest segment's node A while the pins move); drivers with strong pull-up, weak pull-down, so both driver outputs rise fast and fall slowly | open: the run of commit 929dd8f printed 385 mV at tt. The glitch settles within the step (the step error is 0.12 dB), but the bench does not yet show whether it is gate charge coupled onto node A or a moment with both switches off: the gate waveforms still have to be read |
| case 1 of the second review: the follower's common-mode loop is less stable than its differential loop (k = 1 + 2/(gm1 RS)) | the follower loop measured both ways, the lesser margin reported, 60 deg target on both | stab bench: the break at the followers' drains driven differentially (pm_fvf_dm_deg) and in phase (pm_fvf_cm_deg); pm_fvf_deg is the lesser | both above 60 deg at every corner run (tt: 85.7 deg differential, 81.2 deg common mode) |
