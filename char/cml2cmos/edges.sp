cml2cmos rising and falling edge at one input transition and one load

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
tran {{step}} {{stop}} 0 {{max_step}}

meas tran rise_input when v(a_rise)={{mid}} rise=1
meas tran rise_output when v(y_rise)={{output_mid}} rise=1
meas tran rise_lower when v(y_rise)={{output_lower}} rise=1
meas tran rise_upper when v(y_rise)={{output_upper}} rise=1
meas tran rise_final find v(y_rise) at={{window}}
meas tran rise_charge integ i(vvdd_rise) from=0 to={{window}}
meas tran rise_current_before find i(vvdd_rise) at=0
meas tran rise_current_after find i(vvdd_rise) at={{window}}

meas tran fall_input when v(a_fall)={{mid}} fall=1
meas tran fall_output when v(y_fall)={{output_mid}} fall=1
meas tran fall_upper when v(y_fall)={{output_upper}} fall=1
meas tran fall_lower when v(y_fall)={{output_lower}} fall=1
meas tran fall_final find v(y_fall) at={{window}}
meas tran fall_charge integ i(vvdd_fall) from=0 to={{window}}
meas tran fall_current_before find i(vvdd_fall) at=0
meas tran fall_current_after find i(vvdd_fall) at={{window}}

echo "result rise_input = $&rise_input"
echo "result rise_output = $&rise_output"
echo "result rise_lower = $&rise_lower"
echo "result rise_upper = $&rise_upper"
echo "result rise_final = $&rise_final"
echo "result rise_charge = $&rise_charge"
echo "result rise_current_before = $&rise_current_before"
echo "result rise_current_after = $&rise_current_after"
echo "result fall_input = $&fall_input"
echo "result fall_output = $&fall_output"
echo "result fall_upper = $&fall_upper"
echo "result fall_lower = $&fall_lower"
echo "result fall_final = $&fall_final"
echo "result fall_charge = $&fall_charge"
echo "result fall_current_before = $&fall_current_before"
echo "result fall_current_after = $&fall_current_after"
.endc
.end
