* ------------------------------------------------------------------------------
* epiq.spice: Epiq 32.768 kHz crystal oscillator, top level
* ------------------------------------------------------------------------------
* The four leaves are listed in the sign-off configuration and brought in by
* name; benches include this file for the top alone.

.subckt epiq VDD VSS EN GM1 GM0 XIN XOUT CLK RDY
* reference, squarer and mirror run on ENI = EN or CLK, so a disable waits
* for the end of a high phase
* reference
XREF   VDD VSS ENI IREF PGREF PGREF                  epiq_ref
* bias mirror and enable
XBIAS  VDD VSS EN CLK GM1 GM0 IREF XOUT ISQ IRF ENI  epiq_bias
* Pierce stage
XCORE  VDD VSS XIN XOUT IRF                          epiq_pierce
* squarer
XSQ    VDD VSS ENI XIN ISQ CLK RDY                   epiq_squarer
.ends epiq
