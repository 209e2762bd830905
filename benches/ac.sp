* ac
* ------------------------------------------------------------------------------
* ac.sp  gain of every code, steps and bandwidth
* ------------------------------------------------------------------------------
.param vdd=1.8 code=12
.include benches/fixture.spice
.include benches/nodeset.spice
.include benches/pins_code.spice
.include netlist/agrella.spice
* The other blocks' schematic netlists, for the drawn core's own configuration
* (signoff/agrella_core.toml lists agrella_core alone); where signoff supplies a cell itself
* (signoff/agrella.toml lists all seven), it drops the deck's copy.
.include build/netlist/agrella_input.spice
.include build/netlist/agrella_replica.spice
.include build/netlist/agrella_load.spice
.include build/netlist/agrella_cmfb.spice
.include build/netlist/agrella_bias.spice
.include build/netlist/agrella_dcoc.spice
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac 0.5 180
.options klu
.control
set wr_singlescale
let gains = vector(13)
let c = 0
while c < 13
  alterparam code = $&c
  reset

  * 20 points a decade where bw and peak are read, 5 elsewhere (1 MHz is on both grids)
  if c = 12
    ac dec 20 1e5 2e9
  else
    ac dec 5 1e5 2e9
  end

  set rawname = ac_c{$&c}.raw
  write $rawname v(outp) v(outn) v(sp) v(sn)
  let av = vdb(outp, outn)
  meas ac g1m find av at=1e6
  let gains[c] = g1m
  if c = 12
    meas ac bw3 when av=g1m-3 fall=1
    meas ac gpk max av from=1e6 to=2e9
    let pkdb = gpk - g1m
    let fvf = mag(v(xdut.xcore.xp) - v(xdut.xcore.xn)) / mag(v(xdut.gp) - v(xdut.gn))
    meas ac fvf1m find fvf at=1e6
  end
  let c = c + 1
end
let steps = vector(12)
let k = 0
while k < 12
  let steps[k] = gains[k+1] - gains[k]
  let sk = steps[k]
  echo "step_$&k = $&sk"
  let k = k + 1
end
let smin = vecmin(steps)
let smax = vecmax(steps)
let bwm = bw3/1e6
let gtop = gains[12]
let gbot = gains[0]
echo "gain_max_db = $&gtop"
echo "gain_min_db = $&gbot"
echo "step_min_db = $&smin"
echo "step_max_db = $&smax"
echo "bw_mhz = $&bwm"
echo "fvf_gain = $&fvf1m"
echo "peak_db = $&pkdb"
.endc
.end
