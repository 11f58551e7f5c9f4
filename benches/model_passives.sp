wakeamp model, resistor values at the corner

* Drive each resistor of the signal path at its working current, drawn as in the cells
vsupply vdd 0 dc {vdd}
xload vdd load_end 0 rsil w={load_width} l={load_length}
iload load_end 0 dc 0.8m
xinput vdd input_end 0 rsil w={input_width} l={input_length}
iinput input_end 0 dc 10u
xfeedback vdd feedback_end 0 rsil w={feedback_width} l={feedback_length}
ifeedback feedback_end 0 dc 10u
xbase vdd base_end 0 rsil w={base_width} l={base_length}
ibase base_end 0 dc 1u
xemitter emitter_top 0 0 rsil w={emitter_width} l={emitter_length}
iemitter 0 emitter_top dc 80u

.control
set num_threads=1
echo measure: trusted operating point follows
op
let rl_ohm = (v(vdd) - v(load_end))/0.8m
let r1_ohm = (v(vdd) - v(input_end))/10u
let r2_ohm = (v(vdd) - v(feedback_end))/10u
let rb_ohm = (v(vdd) - v(base_end))/1u
let re_ohm = v(emitter_top)/80u
print rl_ohm r1_ohm r2_ohm rb_ohm re_ohm
.endc
.end
