gopburst model block run: reset switch and hold leakage at VOUT

.param vrst=1 vforce=0.1

vdda vdda 0 {vdd}
vinteg integ 0 0
vintegb integb 0 {vdd}
vrst rst 0 {vrst*vdd}
vbkon bankon 0 {vdd}
vbkoff bankoff 0 0
rpk pr 0 5k
xint d vout integ integb rst bankon bankon bankon bankon bankoff bankoff bankoff bankoff 0 pr 0 vdda gb_integrator
vd d 0 0
vforce vout 0 {vforce}

.control
set noaskquit

* reset switch on at 0.1 V
op
let reset_ohm = 0.1/abs(i(vforce))
echo "reset_ohm = $&reset_ohm"

* hold at 1 V, with the banks of a four-period conversion
alterparam vrst=0
alterparam vforce=1.0
reset
op
let leakage = -i(vforce)
echo "leakage_a = $&leakage"
.endc
.end
