* ------------------------------------------------------------------------------
* pins_code.spice  gain pins held at the parameter code
* ------------------------------------------------------------------------------
Vgs0  gsrc0 0 {code>0 ? vdd : 0}
Vgs1  gsrc1 0 {code>1 ? vdd : 0}
Vgs2  gsrc2 0 {code>2 ? vdd : 0}
Vgs3  gsrc3 0 {code>3 ? vdd : 0}
Vgs4  gsrc4 0 {code>4 ? vdd : 0}
Vgs5  gsrc5 0 {code>5 ? vdd : 0}
Vgs6  gsrc6 0 {code>6 ? vdd : 0}
Vgs7  gsrc7 0 {code>7 ? vdd : 0}
Vgs8  gsrc8 0 {code>8 ? vdd : 0}
Vgs9  gsrc9 0 {code>9 ? vdd : 0}
Vgs10 gsrc10 0 {code>10 ? vdd : 0}
Vgs11 gsrc11 0 {code>11 ? vdd : 0}
.include benches/pins_servo.spice
