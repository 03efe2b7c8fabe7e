* segtrace output amplifier

.subckt output_amp main ref vref t4 t3 t2 t1 t0 vout nbias vdda vssa
xnetwork main ref vref inp inn vout vssa difference_network
xopamp inp inn vout nbias vdda vssa opamp
xtrim t4 t3 t2 t1 t0 vref inp nbias vdda vssa trim_dac
.ends
