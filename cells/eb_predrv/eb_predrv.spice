* eb_predrv: pre-driver, one pair for the PMOS switches and one for the NMOS switches of eb_tx_x1

.subckt eb_predrv A DP_PMOS DN_PMOS DP_NMOS DN_NMOS VDD VSS
* input: the pass gate on the true side matches the inverter on the complement side
XTGN T0 VDD A VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=2
XTGP T0 VSS A VDD sg13_lv_pmos w=2e-6 l=0.13e-6 ng=2
XI0N C0 A VSS VSS sg13_lv_nmos w=2e-6 l=0.13e-6 ng=4
XI0P C0 A VDD VDD sg13_lv_pmos w=4e-6 l=0.13e-6 ng=4

* true chain
XS1TN T1 T0 VSS VSS sg13_lv_nmos w=2e-6 l=0.13e-6 ng=4
XS1TP T1 T0 VDD VDD sg13_lv_pmos w=4e-6 l=0.13e-6 ng=4
XS2TN T2 T1 VSS VSS sg13_lv_nmos w=3.6e-6 l=0.13e-6 ng=6
XS2TP T2 T1 VDD VDD sg13_lv_pmos w=7.2e-6 l=0.13e-6 ng=6

* complement chain
XS1CN C1 C0 VSS VSS sg13_lv_nmos w=2e-6 l=0.13e-6 ng=4
XS1CP C1 C0 VDD VDD sg13_lv_pmos w=4e-6 l=0.13e-6 ng=4
XS2CN C2 C1 VSS VSS sg13_lv_nmos w=3.6e-6 l=0.13e-6 ng=6
XS2CP C2 C1 VDD VDD sg13_lv_pmos w=7.2e-6 l=0.13e-6 ng=6

* cross-coupled keepers pull the two chains into step after each stage
XK1TN T1 C1 VSS VSS sg13_lv_nmos w=0.8e-6 l=0.13e-6 ng=2
XK1TP T1 C1 VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 ng=2
XK1CN C1 T1 VSS VSS sg13_lv_nmos w=0.8e-6 l=0.13e-6 ng=2
XK1CP C1 T1 VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 ng=2
XK2TN T2 C2 VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=2
XK2TP T2 C2 VDD VDD sg13_lv_pmos w=2e-6 l=0.13e-6 ng=2
XK2CN C2 T2 VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=2
XK2CP C2 T2 VDD VDD sg13_lv_pmos w=2e-6 l=0.13e-6 ng=2

* PMOS-switch pair: a weak pre-stage pull-down delays each rising output
XPPTN PT T2 VSS VSS sg13_lv_nmos w=3e-6 l=0.13e-6 ng=10
XPPTP PT T2 VDD VDD sg13_lv_pmos w=11e-6 l=0.13e-6 ng=10
XPPCN PC C2 VSS VSS sg13_lv_nmos w=3e-6 l=0.13e-6 ng=10
XPPCP PC C2 VDD VDD sg13_lv_pmos w=11e-6 l=0.13e-6 ng=10
XPFTN DP_PMOS PT VSS VSS sg13_lv_nmos w=9.6e-6 l=0.13e-6 ng=12
XPFTP DP_PMOS PT VDD VDD sg13_lv_pmos w=13.2e-6 l=0.13e-6 ng=12
XPFCN DN_PMOS PC VSS VSS sg13_lv_nmos w=9.6e-6 l=0.13e-6 ng=12
XPFCP DN_PMOS PC VDD VDD sg13_lv_pmos w=13.2e-6 l=0.13e-6 ng=12

* NMOS-switch pair: a weak output pull-down delays each falling output
XNPTN NT T2 VSS VSS sg13_lv_nmos w=4.8e-6 l=0.13e-6 ng=6
XNPTP NT T2 VDD VDD sg13_lv_pmos w=5.1e-6 l=0.13e-6 ng=6
XNPCN NC C2 VSS VSS sg13_lv_nmos w=4.8e-6 l=0.13e-6 ng=6
XNPCP NC C2 VDD VDD sg13_lv_pmos w=5.1e-6 l=0.13e-6 ng=6
XNFTN DP_NMOS NT VSS VSS sg13_lv_nmos w=4e-6 l=0.13e-6 ng=10
XNFTP DP_NMOS NT VDD VDD sg13_lv_pmos w=10.4e-6 l=0.13e-6 ng=10
XNFCN DN_NMOS NC VSS VSS sg13_lv_nmos w=4e-6 l=0.13e-6 ng=10
XNFCP DN_NMOS NC VDD VDD sg13_lv_pmos w=10.4e-6 l=0.13e-6 ng=10
.ends eb_predrv
