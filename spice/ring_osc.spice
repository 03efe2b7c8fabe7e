.subckt ring_osc ring_en vanalog vplage out vdda vssa
xenable stage6 ring_en stage0 vdda vssa ring_enable
xstage1 stage0 stage1 vanalog vplage vdda vssa delay_cell
xstage2 stage1 stage2 vanalog vplage vdda vssa delay_cell
xstage3 stage2 stage3 vanalog vplage vdda vssa delay_cell
xstage4 stage3 stage4 vanalog vplage vdda vssa delay_cell
xstage5 stage4 stage5 vanalog vplage vdda vssa delay_cell
xstage6 stage5 stage6 vanalog vplage vdda vssa delay_cell

* output buffer, a delay cell at its shortest delay, so that the tap loads the
* last stage with the input inverter that sample_pulse puts on the path's cell
xbuffer stage6 out vssa vdda vdda vssa delay_cell
.ends
