* another crystal for the crystal-reading tests: 12.5 pF load class, 50 kOhm
.subckt xtal_board XIN XOUT VDD VSS c0=1.2p cl=22p cpad=0.5p cpins=0.2p
.ends xtal_board
.subckt xtal_motional A B vpreset=0 f=32768 rm=50k cm=2.5f
.ends xtal_motional
