.subckt ring_osc ring_en vanalog vplage out vdda vssa
xenable stage6 ring_en stage0 vdda vssa ring_enable
xstage1 stage0 stage1 vanalog vplage vdda vssa delay_cell
xstage2 stage1 stage2 vanalog vplage vdda vssa delay_cell
xstage3 stage2 stage3 vanalog vplage vdda vssa delay_cell
xstage4 stage3 stage4 vanalog vplage vdda vssa delay_cell
xstage5 stage4 stage5 vanalog vplage vdda vssa delay_cell
xstage6 stage5 stage6 vanalog vplage vdda vssa delay_cell

* stage wires, estimated like the path's: 5 fF from the trigger buffer to its
* delay cell and 3 fF from the delay cell to sample_pulse
xwire0 stage0 vssa cparasitic C=2f
xwire1 stage1 vssa cparasitic C=8f
xwire2 stage2 vssa cparasitic C=8f
xwire3 stage3 vssa cparasitic C=8f
xwire4 stage4 vssa cparasitic C=8f
xwire5 stage5 vssa cparasitic C=8f
xwire6 stage6 vssa cparasitic C=3f

* output tap, a nand like the enable, so that it loads the last stage about as sample_pulse's
* input inverter loads the path's cell; ring_out idles low
xtap stage6 vdda out vdda vssa ring_enable
.ends
