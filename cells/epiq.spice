* ------------------------------------------------------------------------------
* epiq.spice: Epiq 32.768 kHz crystal oscillator, top level
* ------------------------------------------------------------------------------
* The five analog leaves are listed in the sign-off configuration and brought
* in by name, with the controller's gate-level netlist that make builds from
* rtl/ (build/ctrl/epiq_ctrl.spice, the kit's standard cells); benches include
* this file for the top alone.

.subckt epiq VDD VSS EN GM1 GM0 AREG XIN XOUT CLK RDY
* reference, squarer and mirror run on ENI = EN or CLK, so a disable waits
* for the end of a high phase
* reference
XREF   VDD VSS ENI IREF PGREF PGREF                  epiq_ref
* bias mirror, the code's thermometer DAC into XOUT, and enable
XBIAS  VDD VSS EN CLK DET KT0 KT1 KT2 KT3 KT4 KT5 KT6 KT7 KT8 KT9 KT10 KT11 KT12
+      IREF XOUT ISQ IRF IDET ENI                    epiq_bias
* Pierce stage
XCORE  VDD VSS XIN XOUT IRF                          epiq_pierce
* squarer; RDY is its ready state
XSQ    VDD VSS ENI XIN ISQ CLK RDY                   epiq_squarer
* amplitude detector, biased by IDET only while DET is high
XDET   VDD VSS DET XIN IDET DHI DLO                  epiq_ampdet
* regulation controller: k = S and DET low unless AREG, RDY and EN are high
XCTRL  VDD VSS CLK RDY AREG EN GM1 GM0 DHI DLO DET
+      KT0 KT1 KT2 KT3 KT4 KT5 KT6 KT7 KT8 KT9 KT10 KT11 KT12 epiq_ctrl
.ends epiq
