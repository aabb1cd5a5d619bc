Input shunt on-resistance

* Supplies
Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}

* Shunt closed by its level shifter
Vcommand command 0 {vlogic}
Xdrive vcc vddl 0 command shunt_on shunt_n level_up
Xshunt vcc shunt_n inp inn shunt

* Sensor legs at the input common mode with 100 uA forced between them
Vcm cm 0 {vdd-0.85}
Rsrcp cm inp 50
Rsrcn cm inn 50
Itest inp inn 100u

.control
op
* The test current leaves inp and enters inn
let shunt_ohm = (v(inn) - v(inp)) / 100u
echo "shunt_ohm = $&shunt_ohm"
.endc
.end
