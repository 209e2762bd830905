* gate_check.ctl: the gate-settling check of every transient bench (review R5), included inside
* the deck's .control section right after its transient (.include benches/gate_check.ctl).
* It averages gp, gn and vgate over [gc_t0, gc_t1] (about one tone period as the window opens),
* prints gate_offset_mv_<gc_tag> (the larger of |gp - vgate| and |gn - vgate|, mV), and voids the
* run with an ngspice error when that exceeds 5 mV.
* The caller sets, before including: vectors gc_t0 and gc_t1 (s), and the variable gc_tag, a
* suffix that gives each measure a name of its own in each transient (a failed measure would
* otherwise leave an earlier value in place).
meas tran gpa_{$gc_tag} avg v(xdut.gp) from=$&gc_t0 to=$&gc_t1
meas tran gna_{$gc_tag} avg v(xdut.gn) from=$&gc_t0 to=$&gc_t1
meas tran vga_{$gc_tag} avg v(xdut.vgate) from=$&gc_t0 to=$&gc_t1
let gc_off = 1000 * max(abs(gpa_{$gc_tag} - vga_{$gc_tag}), abs(gna_{$gc_tag} - vga_{$gc_tag}))
echo "gate_offset_mv_{$gc_tag} = $&gc_off"
if gc_off > 5
  echo "Error: gp or gn is $&gc_off mV from vgate when the window opens: the run is void"
  let void = gate_not_settled
end
