* dcoc_loop
* ------------------------------------------------------------------------------
* dcoc_loop.sp  offset servo: margin, corner, range, settling
* ------------------------------------------------------------------------------
.param vdd=1.8 code=12 vid=0 iinj0=0 istep=0 tstep=0.1u
.include benches/fixture.spice
.include benches/nodeset.spice
.include benches/pins_code.spice
.include benches/stab_top.spice
Vsp sp cm dc 0 sin(0 {vid/2} 20e6)
Vsn sn cm dc 0 sin(0 {-vid/2} 20e6)

* Offset stimulus
* A differential current at the output pins, outside the IP: iinj0 (A), and from tstep a step of
* istep (uA, so that a computed value reaches alterparam as a plain decimal). Positive currents
* raise outp against outn.
Iinj outn outp pwl(0 {iinj0} {tstep} {iinj0} {tstep+1n} {iinj0+istep*1e-6})
.options klu

.control
save outp outn xdut.vint v.xdut.vdp#branch

* Results live in the constants plot (made before any analysis), where every plot sees them.
let pm = vector(4)
let ugf = vector(4)
let vod = vector(4)
let slope = vector(6)
let k = 0
let rpos = 0
let rneg = 0
let rdiff = 0
let itone = 0
let istep_run = 0

* ---- Loop gain by Tian's method: codes 0 and 12, normal and fast ----
foreach c 0 12
  foreach f 0 1
    alterparam code = $c
    alterparam dcocfast = $f
    reset
    alter @v.xdut.vdp[acmag] = 1
    ac dec 10 1 1e8
    set tian_p1 = $curplot
    let tian_vp = v(xdut.vint)
    let tian_ip = i(v.xdut.vdp)
    alter @v.xdut.vdp[acmag] = 0
    alter @i.xdut.idp[acmag] = 1
    ac dec 10 1 1e8
    let tian_vp = v(xdut.vint)
    let tian_ip = i(v.xdut.vdp)
    alter @i.xdut.idp[acmag] = 0
    let tian_s = 0
    set tian_name = "servo loop, code $c, fast $f"
.include benches/tian.ctl
    let pm[k] = tian_pm
    let ugf[k] = tian_ugf / 1e3
    let fk = ugf[k]
    echo "pm_c{$c}_f{$f}_deg = $&tian_pm"
    echo "fhp_c{$c}_f{$f}_khz = $&fk"
    let k = k + 1
  end
end
let pmin = vecmin(pm)
let fnlo = min(ugf[0], ugf[2])
let fnhi = max(ugf[0], ugf[2])
let ffast = min(ugf[1], ugf[3])
echo "pm_deg = $&pmin"
echo "fhp_low_khz = $&fnlo"
echo "fhp_high_khz = $&fnhi"
echo "fhp_fast_khz = $&ffast"

* ---- Injection range, code 12 ----
* 60 uA between the outputs is ~140 mV open, beyond the range, so the servo ends at its limit:
* the range is the open offset less what is left with the servo on.
alterparam code = 12
alterparam dcocfast = 0
let k = 0
foreach i 60u -60u
  foreach d 0 1
    alterparam iinj0 = $i
    alterparam dcoc = $d
    reset
    tran 5n 0.3u 0 20n
    let vodw = v(outp) - v(outn)
    meas tran vod_r$&k avg vodw from=0.2u to=0.3u
    let vod[k] = 1000 * vod_r$&k
    let k = k + 1
  end
end
let rpos = vod[0] - vod[1]
let rneg = vod[3] - vod[2]
let rmin = min(rpos, rneg)
let rdiff = (vod[0] - vod[2]) / 120e-6 / 1000
echo "range_pos_mv = $&rpos"
echo "range_neg_mv = $&rneg"
echo "range_mv = $&rmin"
echo "rout_diff_ohm = $&rdiff"
alterparam dcoc = 1

* ---- Fast-mode settling of a 45 mV offset, code 12 ----
* The servo starts settled with no offset; at tstep the stimulus opens 45 mV, which the servo
* returns in fast mode. Nothing fast is read, so the step is free.
let isettle = 0.045 / rdiff * 1e6
alterparam iinj0 = 0
alterparam istep = $&isettle
alterparam dcocfast = 1
reset
tran 20n 20.1u 0 100n
* The last time point outside 1 mV; the run's end where it never comes within.
let vodm = abs(v(outp) - v(outn)) * 1000
let tset = (vecmax(time * (vodm gt 1)) - 0.1e-6) * 1e6
let vend = vodm[length(vodm) - 1]
echo "settle_fast_us = $&tset"
echo "offset_end_fast_mv = $&vend"

* ---- Corner with a full-scale 20 MHz tone present, code 12 ----
* The integrator's slope after a 10 mV offset step, with and without a tone of 300 mVppd at the
* output, read over whole periods: their ratio scales the small-signal corner to the corner with
* the tone, because Gm1 compresses with signal. With the tone the step is taken both ways and
* the slopes halved, so that what the tone alone does to vint drops out.
let itone = 0.010 / rdiff * 1e6
let k = 0
foreach f 0 1
  * runs: 0 quiet (no tone), 1 tone and the step up, 2 tone and the step down
  foreach r 0 1 2
    alterparam dcocfast = $f
    if $r = 2
      let istep_run = 0 - itone
    else
      let istep_run = itone
    end
    alterparam istep = $&istep_run
    if $r = 0
      alterparam vid = 0
      reset
      tran 5n 0.4u 0 5n
    else
      alterparam vid = 0.047
      reset
      tran 0.5n 0.4u 0 0.5n
    end
    meas tran vi0_$&k avg v(xdut.vint) from=0.15u to=0.2u
    meas tran vi1_$&k avg v(xdut.vint) from=0.35u to=0.4u
    let vodw = v(outp) - v(outn)
    meas tran vodt_$&k pp vodw from=0.15u to=0.4u
    let slope[k] = (vi1_$&k - vi0_$&k) / 0.2e-6
    let vpp = vodt_$&k * 1000
    echo "tone_vod_mvpp_$&k = $&vpp"
    let k = k + 1
  end
end
let rnorm = (slope[1] - slope[2]) / 2 / slope[0]
let rfast = (slope[4] - slope[5]) / 2 / slope[3]
let ftone = min(ugf[2] * rnorm, ugf[0] * rnorm)
let ftonefast = min(ugf[3] * rfast, ugf[1] * rfast)
echo "tone_ratio = $&rnorm"
echo "tone_ratio_fast = $&rfast"
echo "fhp_tone_khz = $&ftone"
echo "fhp_tone_fast_khz = $&ftonefast"
.endc
.end
