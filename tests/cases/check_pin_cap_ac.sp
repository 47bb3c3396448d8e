* input pin capacitance from small-signal runs over the pin's DC bias
.lib cornerMOSlv.lib mos_tt
.include {netlist}

.param vdd={supply}
.temp {temp}

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* measured pin: bias set by the sweep below, 1 V small-signal amplitude
Vin {input} 0 dc 0 ac 1

* other inputs held in one state
{sides}

* outputs loaded lightly
{loads}

* temperature probe
Btemp tprobe 0 V=temper

Xdut {ports} {cell}

.control
set noaskquit
op
let tused = v(tprobe)
echo CHECK tused=$&tused

* clear every plot after each run, so that the loop's own vectors stay in reach
destroy all
let number = 0
while number le {steps}
  let bias = {supply} * number / {steps}
  alter Vin dc = $&bias
  ac lin 1 {frequency} {frequency}
  * the source's current flows into its positive node, so a capacitive load reads negative
  let cap = -imag(i(Vin)) / (2 * pi * {frequency})
  echo CHECK bias=$&bias cap=$&cap
  destroy all
  let number = number + 1
end
.endc
.end
