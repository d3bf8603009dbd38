* KURAS macro opened at the WE and X sense inputs for loop-gain probes (bench use only)

.subckt kuras_pstat_probed VDD VDDD VSS IBIAS VRE_SET VWE_SET RE CE WE IOUT RNG0 RNG1 WE_SENSE X X_SENSE
xbias VDD VSS IBIAS ib_ctrl ib_we ib_rgc bias
xctrl VDD VSS VRE_SET RE CE ib_ctrl ota_ctrl
xwe VDD VSS WE_SENSE VWE_SET gin ib_we sel0 sel1 sel2 sel3 ota_we
xsel VDD VDDD VSS RNG0 RNG1 gin g0 g1 g2 g3 sel0 sel1 sel2 sel3 range_sel
xrgc VDD VSS WE X_SENSE vcas ib_rgc ota_rgc
xmirror WE X IOUT vcas g0 g1 g2 g3 VSS mirror_array
.ends kuras_pstat_probed
