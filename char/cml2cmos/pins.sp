cml2cmos input capacitance and static power in both input states

{{header}}
.include "{{netlist}}"

* the rising copy starts with A low, the falling copy with A high
xrise a_rise a_n_rise y_rise vdd_rise 0 cml2cmos
vvdd_rise vdd_rise 0 {{vdd}}
va_rise a_rise 0 pwl(0 {{low}} {{start}} {{low}} {{end}} {{high}})
va_n_rise a_n_rise 0 pwl(0 {{high}} {{start}} {{high}} {{end}} {{low}})
cload_rise y_rise 0 {{load}}

xfall a_fall a_n_fall y_fall vdd_fall 0 cml2cmos
vvdd_fall vdd_fall 0 {{vdd}}
va_fall a_fall 0 pwl(0 {{high}} {{start}} {{high}} {{end}} {{low}})
va_n_fall a_n_fall 0 pwl(0 {{low}} {{start}} {{low}} {{end}} {{high}})
cload_fall y_fall 0 {{load}}

{{options}}

.control
set num_threads=1

* static power from every source, A low in the rising copy and A high in the falling one
op
let static_low = -({{vdd}} * i(vvdd_rise) + {{low}} * i(va_rise) + {{high}} * i(va_n_rise))
let static_high = -({{vdd}} * i(vvdd_fall) + {{high}} * i(va_fall) + {{low}} * i(va_n_fall))
let output_low = v(y_rise)
let output_high = v(y_fall)
echo "result static_low = $&static_low"
echo "result static_high = $&static_high"
echo "result output_low = $&output_low"
echo "result output_high = $&output_high"

* charge into each input over the whole edge
tran {{step}} {{stop}} 0 {{max_step}}
meas tran a_rise_charge integ i(va_rise) from=0 to={{window}}
meas tran a_n_fall_charge integ i(va_n_rise) from=0 to={{window}}
meas tran a_fall_charge integ i(va_fall) from=0 to={{window}}
meas tran a_n_rise_charge integ i(va_n_fall) from=0 to={{window}}
echo "result a_rise_charge = $&a_rise_charge"
echo "result a_n_fall_charge = $&a_n_fall_charge"
echo "result a_fall_charge = $&a_fall_charge"
echo "result a_n_rise_charge = $&a_n_rise_charge"
.endc
.end
