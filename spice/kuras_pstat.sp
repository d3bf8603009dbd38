* KURAS potentiostat macro

.subckt kuras_pstat VDD VDDD VSS IBIAS VRE_SET VWE_SET RE CE WE IOUT RNG0 RNG1

* bias currents
xbias VDD VSS IBIAS ib_ctrl ib_we ib_rgc bias

* control loop: CE driven until RE sits at VRE_SET
xctrl VDD VSS VRE_SET RE CE ib_ctrl ota_ctrl

* WE loop: selected mirror input sinks the sensor current at VWE_SET
xwe VDD VSS WE VWE_SET gin ib_we sel0 sel1 sel2 sel3 ota_we
xsel VDD VDDD VSS RNG0 RNG1 gin g0 g1 g2 g3 sel0 sel1 sel2 sel3 range_sel

* output drains held at V(WE) under the cascode
xrgc VDD VSS WE x vcas ib_rgc ota_rgc
xmirror WE x IOUT vcas g0 g1 g2 g3 VSS mirror_array

.ends kuras_pstat
