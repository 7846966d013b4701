* a crystal file whose motional branch has lost its resistance parameter
.subckt xtal_board XIN XOUT VDD VSS c0=1.5p cl=14p cpad=1.0p cpins=0.3p
.ends xtal_board
.subckt xtal_motional A B vpreset=0 f=32768 cm=3f
.ends xtal_motional
