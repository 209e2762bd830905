* tian.ctl: loop gain and phase margin by Tian's method, from two AC runs at one break point.
* Included inside the .control section (.include benches/tian.ctl) by benches/stab.sp and by the
* test cases of the method (tests/cases/stab_loops.cir, stab_multi.cir, stab_three.cir, run by
* tests/test_stab_method.py), so that the bench and its tests run the same lines.
* M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, 2001.
*
* The probe: a series voltage source Vi from node x (+) to the other side of the break, and a
* current source that feeds node x (e.g. "Vi x y dc 0 ac 0" and "Ii 0 x dc 0 ac 0"). Run 1 drives
* Vi with AC 1 (Ii AC 0), run 2 drives Ii with AC 1 (Vi AC 0). With V = v(x) and I = i(Vi) (the
* current into Vi's + node, ngspice's sign), and 1 and 2 naming the runs:
*     D = 2 (I1 V2 - V1 I2) + V1 + I2,   T = -1 / (1 - 1/D)
* T is the loop gain, positive at low frequency for negative feedback, whichever way the loop
* runs through the probe.
* A pair of probes (halves p and n of a symmetric circuit) is read as one half circuit:
* tian_s = -1 for the differential mode (n driven in opposite phase), V = (vp - vn)/2 and
* I = (ip - in)/2; tian_s = 1 for the common mode, V = (vp + vn)/2, I = (ip + in)/2;
* tian_s = 0 for a single probe, V = vp, I = ip (tian_vn and tian_in are then not read).
*
* The caller sets, before including this file:
*   tian_name      (variable) the loop's name, for the messages
*   tian_s         (vector)   -1, 1 or 0 as above (set in run 2's plot)
*   tian_p1        (variable) the name of run 1's plot ($curplot after run 1)
*   tian_vp tian_ip tian_vn tian_in   (vectors) in each run's plot: v(x) and i(Vi) of each probe
* and finds, in the current plot (run 2's):
*   tian_pm   phase margin, deg: 180 + phase(T) where |T| falls through 1, the phase unwrapped
*             from its value at the sweep's lowest frequency; the least over every such crossing
*   tian_ugf  the unity-gain frequency (Hz) of that crossing
*   tian_nx   the number of crossings
*   tian_t tian_db tian_ph   T, |T| in dB, and its unwrapped phase in deg
* It stops ngspice (an "Error:" line, then quit 1) if |T| never falls through 1 within the sweep;
* if T's phase at the lowest frequency is not within 90 deg of 0 (T there is not a positive
* loop gain: a positive-feedback loop, a probe read with a swapped sign, or a sweep that starts
* too high); if a measure of a crossing fails; or if the unwrapped phase at a crossing is above
* 0 deg (a margin above 180 deg): T has then gained a net phase lead from its low-frequency
* value, as from right-half-plane poles of the broken loop, and a phase margin is not defined. No figure is printed from a loop that fails any of these tests.
if abs(tian_s) < 0.5
  let tian_v1 = {$tian_p1}.tian_vp
  let tian_i1 = {$tian_p1}.tian_ip
  let tian_v2 = tian_vp
  let tian_i2 = tian_ip
else
  let tian_v1 = ({$tian_p1}.tian_vp + tian_s*{$tian_p1}.tian_vn)/2
  let tian_i1 = ({$tian_p1}.tian_ip + tian_s*{$tian_p1}.tian_in)/2
  let tian_v2 = (tian_vp + tian_s*tian_vn)/2
  let tian_i2 = (tian_ip + tian_s*tian_in)/2
end
let tian_d = 2*(tian_i1*tian_v2 - tian_v1*tian_i2) + tian_v1 + tian_i2
let tian_t = -1/(1 - 1/tian_d)
let tian_db = db(tian_t)
let tian_ph = 180/pi*cph(tian_t)
* Count the places where |T| falls through 1 (0 dB) between two frequencies of the sweep.
let tian_n = length(tian_db)
let tian_up = tian_db gt 0
let tian_dn = tian_up[0,tian_n-2] * (1 - tian_up[1,tian_n-1])
let tian_nx = mean(tian_dn) * (tian_n - 1)
let tian_db0 = tian_db[0]
let tian_ph0 = tian_ph[0]
if tian_nx < 0.5
  echo "Error: $tian_name: the loop gain never falls through unity in the sweep (|T| = $&tian_db0 dB at its lowest frequency)"
  quit 1
end
if abs(tian_ph0) > 90
  echo "Error: $tian_name: the phase of the loop gain is $&tian_ph0 deg at the lowest frequency of the sweep, not near 0 (positive feedback or a swapped sign)"
  quit 1
end
* Phase margin at each crossing; keep the least. Each measure's name is cleared first, so that
* a measure that fails leaves no value behind and stops the run here.
let tian_j = 1
while tian_j < tian_nx + 0.5
  unlet tian_u
  unlet tian_p
  meas ac tian_u when tian_db=0 fall=$&tian_j
  meas ac tian_p find tian_ph when tian_db=0 fall=$&tian_j
  if length(tian_u) > 0 and length(tian_p) > 0
    if 180 + tian_p > 180
      echo "Error: $tian_name: no phase margin: the phase of T at unity gain (crossing $&tian_j) is $&tian_p deg, a net lead from its low-frequency value (right-half-plane poles of the broken loop?)"
      quit 1
    end
    if tian_j < 1.5
      let tian_pm = 180 + tian_p
      let tian_ugf = tian_u
    else
      if 180 + tian_p < tian_pm
        let tian_pm = 180 + tian_p
        let tian_ugf = tian_u
      end
    end
  else
    echo "Error: $tian_name: the measure of unity-gain crossing $&tian_j failed"
    quit 1
  end
  let tian_j = tian_j + 1
end
