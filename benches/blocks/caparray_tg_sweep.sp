HAYROT caparray switch sweep

* ss corner, edit these three lines for tt and ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20
.param vdd=1.62

.include ../../spice/caparray.spice

* supply and full swing gates
vvdd vdd 0 {vdd}

* one switch with 1 mV across it at the signal level
vlevel level 0 0.8
vabove above level 0.5m
vbelow level below 0.5m
xswitch above below vdd 0 vdd 0 caparray_switch

* sampling node with five switches off, far ends at mid supply
vmid mid 0 {vdd/2}
rbiasoff nodeoff mid 1g
iacoff 0 nodeoff dc 0 ac 1
xoff1 nodeoff mid 0 vdd vdd 0 caparray_switch
xoff2 nodeoff mid 0 vdd vdd 0 caparray_switch
xoff3 nodeoff mid 0 vdd vdd 0 caparray_switch
xoff4 nodeoff mid 0 vdd vdd 0 caparray_switch
xoff5 nodeoff mid 0 vdd vdd 0 caparray_switch

* one switch on with its far end open
* The far end junction is counted too, so this reads a little high.
rbiason nodeon mid 1g
iacon 0 nodeon dc 0 ac 1
xon nodeon farend vdd 0 vdd 0 caparray_switch

.control
set num_threads=1
set width=120

* table at 50 mV steps
dc vlevel 0.35 1.25 0.05
let ron = 1m / (-i(vabove))
print v(level) ron

* worst case at 10 mV steps
dc vlevel 0.35 1.25 0.01
let ron = 1m / (-i(vabove))
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let at_worst = ron ge ron_max
let v_worst = vecmax(at_worst * v(level))
echo "ron_max = $&ron_max"
echo "ron_min = $&ron_min"

* signal band where the review limit of 3.6 kOhm is missed
let over = ron gt 3600
let over_points = mean(over) * length(over)
let v_over_low = vecmin(v(level) + 10 * (1 - over)) * (over_points gt 0)
let v_over_high = vecmax(v(level) * over)
echo "v_worst = $&v_worst"
echo "over_points = $&over_points"
echo "v_over_low = $&v_over_low"
echo "v_over_high = $&v_over_high"

* switch capacitance at the sampling node
ac lin 1 1meg 1meg
let c_off_five = -1 / (2 * pi * 1meg * imag(v(nodeoff)))
let c_on_one = -1 / (2 * pi * 1meg * imag(v(nodeon)))
let c_node = 0.8 * c_off_five + c_on_one
echo "c_off_five = $&c_off_five"
echo "c_on_one = $&c_on_one"
echo "c_node = $&c_node"
.endc
.end
