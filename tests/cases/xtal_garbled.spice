* a crystal file with a value that is not a SPICE number
.subckt xtal_board XIN XOUT VDD VSS c0=1.5p cl=fourteen cpad=1.0p cpins=0.3p
.ends xtal_board
.subckt xtal_motional A B vpreset=0 f=32768 rm=70k cm=3f
.ends xtal_motional
