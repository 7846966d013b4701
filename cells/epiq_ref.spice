* ------------------------------------------------------------------------------
* epiq_ref.spice: resistorless Oguey current reference with start-up
* ------------------------------------------------------------------------------

* PDIODE is the PMOS diode node and PMIRROR the gates it drives. They are two
* ports so that refloop can open the loop there; every other user joins them.
.subckt epiq_ref VDD VSS EN IREF PDIODE PMIRROR

* PMOS mirror, self-cascoded units: 256 um2 lower device for sigma(VT) 0.37 mV;
* the wide upper device holds the lower one's V_SD near 0.1 V, without which
* IREF moves 49 %/V with VDD. M5 is two units, so M6 carries 2 IREF.
XM3A   M3S     PDIODE  VDD     VDD  sky130_fd_pr__pfet_01v8  w=16   l=16   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3B   PDIODE  PDIODE  M3S     VDD  sky130_fd_pr__pfet_01v8  w=32   l=4    ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4A   M4S     PMIRROR VDD     VDD  sky130_fd_pr__pfet_01v8  w=16   l=16   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4B   NG      PMIRROR M4S     VDD  sky130_fd_pr__pfet_01v8  w=32   l=4    ad=9.28 as=9.28 pd=64.58 ps=64.58
XM5A   M5S     PMIRROR VDD     VDD  sky130_fd_pr__pfet_01v8  w=16   l=16   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5B   N6      PMIRROR M5S     VDD  sky130_fd_pr__pfet_01v8  w=32   l=4    ad=9.28 as=9.28 pd=64.58 ps=64.58
XM5C   M5T     PMIRROR VDD     VDD  sky130_fd_pr__pfet_01v8  w=16   l=16   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5D   N6      PMIRROR M5T     VDD  sky130_fd_pr__pfet_01v8  w=32   l=4    ad=9.28 as=9.28 pd=64.58 ps=64.58

* output leg, IREF into the bias block's NMOS diode
XM8A   M8S     PMIRROR VDD     VDD  sky130_fd_pr__pfet_01v8  w=16   l=16   ad=4.64 as=4.64 pd=32.58 ps=32.58
XM8B   IREF    PMIRROR M8S     VDD  sky130_fd_pr__pfet_01v8  w=32   l=4    ad=9.28 as=9.28 pd=64.58 ps=64.58

* weak-inversion pair, K = 16 repeated units; IC ~0.04, 32 um2 for sigma(VT) 0.6 mV
XM1    NG      NG      VSS     VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2C   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2D   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2E   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2F   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2G   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2H   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2I   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2J   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2K   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2L   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2M   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2N   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2O   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2P   D2      NG      S2      VSS  sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58

* M2 drain cascode, gate on N6: without it DIBL of the pair moves IREF 18 %/V
* with VDD. W/L = 1/2 holds V_DS(M2) near 0.3 V and leaves M9 0.25 V at ss,
* 0 C, 1.62 V
XM9    PDIODE  N6      D2      VSS  sky130_fd_pr__nfet_01v8  w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58

* triode M7, 14 units in series (W/L = 1/270); the 1 um width keeps the
* active-width corner shift to 2 %
XM7A   S2      N6      S7A     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7B   S7A     N6      S7B     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7C   S7B     N6      S7C     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7D   S7C     N6      S7D     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7E   S7D     N6      S7E     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7F   S7E     N6      S7F     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7G   S7F     N6      S7G     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7H   S7G     N6      S7H     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7I   S7H     N6      S7I     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7J   S7I     N6      S7J     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7K   S7J     N6      S7K     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7L   S7K     N6      S7L     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7M   S7L     N6      S7M     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM7N   S7M     N6      VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64

* diode M6, 16 units of the same unit at 2 IREF: S6/(2 S7) = 0.44 puts M6 and
* M7 deep enough in inversion for a loop gain of 0.70 and sigma(IREF) 3.5 %
XM6A   N6      N6      S6A     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6B   S6A     N6      S6B     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6C   S6B     N6      S6C     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6D   S6C     N6      S6D     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6E   S6D     N6      S6E     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6F   S6E     N6      S6F     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6G   S6F     N6      S6G     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6H   S6G     N6      S6H     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6I   S6H     N6      S6I     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6J   S6I     N6      S6J     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6K   S6J     N6      S6K     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6L   S6K     N6      S6L     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6M   S6L     N6      S6M     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6N   S6M     N6      S6N     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6O   S6N     N6      S6O     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64
XM6P   S6O     N6      VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.03 l=20   ad=0.299 as=0.299 pd=2.64 ps=2.64

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The kick is fed from EN, so it is disarmed with EN low and its current is
* seen at the EN pin. SENSE is charged by a mirror copy once the loop runs and
* then sits at VDD. It is the start-up's memory: a supply dip pulls it down
* with VDD, and once the dip has taken the loop current with it, the arm stage
* finds SENSE low against a small loop current and fires the kick again. A
* shallower dip leaves SENSE high but also leaves the loop a quarter or more
* of IREF, from which it recovers alone in under 0.5 ms (refdip, ss, 0 C).

* kick, about 2.4 uA into NG and a quarter of that into N6: M2 needs both its
* gate and its cascode's gate; the weaker N6 leg limits the overshoot of N6
XMKG   NG      KICKG   EN      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK6   N6      KICKG   EN      VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=16   ad=0.122 as=0.122 pd=1.42 ps=1.42
* sensor, mirror copy of about 0.6 IREF: 100 fF to VDD in about 12 us
XMS    SENSE   PMIRROR VDD     VDD  sky130_fd_pr__pfet_01v8  w=1    l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds SENSE low through a supply ramp against gate coupling to the n-well,
* and keeps the level a dip left. A MOS gate here sits depleted at 0 V and
* gave too little, so this is a 100 fF MIM capacitor.
XCS    SENSE   VSS     sky130_fd_pr__cap_mim_m3_1  w=7    l=7
* off-state leak, pA: a DC path on SENSE, so the zero state is no solution
XML    SENSE   VSS     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42

* Arm stage: ARM rises when the lvt device, driven by VDD - V(SENSE), beats a
* copy of M1 of about IREF/20. Running, that copy sinks 7 times the lvt
* device's 0.25 nA leak at ff, 70 C; at ss, 0 C the lvt device wins once a dip
* has left SENSE 0.5 V below VDD and the loop at a quarter of IREF. A plain
* inverter on SENSE switches only 0.75 V below VDD at ss, 0 C, which missed
* dips to 0.8 V.
XMAP   ARM     SENSE   VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=4  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMAN   ARM     NG      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
* kick gate driver, long devices to bound the crowbar current
XMBP   KICKG   ARM     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBN   KICKG   ARM     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* EN inverter, minimum devices
XMEP   ENB     EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEN   ENB     EN      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
* PMOS gates to VDD, minimum width
XMPD   PDIODE  EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM   PMIRROR EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS gates to VSS, start-up re-armed, minimum width
XMNG   NG      ENB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN6   N6      ENB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS   SENSE   ENB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends epiq_ref
