* KURAS potentiostat macro

* The core brings out the WE amplifier's sense input (WE_SENSE), the output drain node (X) and the
* regulated cascode's sense input (X_SENSE), so that the loop benches can open a loop at either
* sense input. The macro ties them.
.subckt kuras_pstat_core VDD VDDD VSS IBIAS VRE_SET VWE_SET RE CE WE IOUT RNG0 RNG1
+ WE_SENSE X X_SENSE

* bias currents
xbias VDD VSS IBIAS ib_ctrl ib_we ib_rgc bias

* control loop: CE driven until RE sits at VRE_SET
xctrl VDD VSS VRE_SET RE CE ib_ctrl ota_ctrl

* WE loop: selected mirror input sinks the sensor current at VWE_SET
xwe VDD VSS WE_SENSE VWE_SET gin ib_we sel0 sel1 sel2 sel3 ota_we
xsel VDD VDDD VSS RNG0 RNG1 gin g0 g1 g2 g3 sel0 sel1 sel2 sel3 range_sel

* output drains held at V(WE) under the cascode
xrgc VDD VSS WE X_SENSE vcas ib_rgc ota_rgc
xmirror WE X IOUT vcas g0 g1 g2 g3 VSS mirror_array

.ends kuras_pstat_core

.subckt kuras_pstat VDD VDDD VSS IBIAS VRE_SET VWE_SET RE CE WE IOUT RNG0 RNG1
xcore VDD VDDD VSS IBIAS VRE_SET VWE_SET RE CE WE IOUT RNG0 RNG1 WE x x kuras_pstat_core
.ends kuras_pstat
