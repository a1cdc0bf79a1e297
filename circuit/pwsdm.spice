* pwsdm top level, wiring only
.subckt pwsdm VDD VSS VREFP VREFN VCM INP INN CLK RANGE RESET_N BS STB
xbias VDD VSS IB1 IB2 IB3 bias
xi1 VDD VSS VCM IB1 INP INN D1P D1N RST RSTB V1P V1N V1P V1N integ1
xi2 VDD VSS VCM IB2 V1P V1N D2P D2N RST RSTB V2P V2N V2P V2N integ2
xc VDD VSS IB3 V2P V2N D3P D3N RSEL RSELB CK RST Q QB comp
xs VDD VSS VREFP VREFN CLK RANGE RESET_N Q QB STB CK RSEL RSELB RST RSTB BS D1P D1N D2P D2N D3P D3N sampler

* estimated wire loads
cw_v1p V1P VSS 20f
cw_v1n V1N VSS 20f
cw_v2p V2P VSS 20f
cw_v2n V2N VSS 20f
cw_d1p D1P VSS 30f
cw_d1n D1N VSS 30f
cw_d2p D2P VSS 30f
cw_d2n D2N VSS 30f
cw_d3p D3P VSS 20f
cw_d3n D3N VSS 20f
cw_ck CK VSS 10f
cw_q Q VSS 5f
cw_qb QB VSS 5f
.ends pwsdm
