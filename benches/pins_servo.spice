* ------------------------------------------------------------------------------
* pins_servo.spice  servo and gate-switch pins held
* ------------------------------------------------------------------------------
* Servo on and settled (its operating point), no fast windows
.param dcoc=1 dcocfast=0 gatefast=0
Vden  dsrc_en 0 {dcoc*vdd}
Vdfs  dsrc_fast 0 {dcocfast*vdd}
Vfast fsrc 0 {gatefast*vdd}
