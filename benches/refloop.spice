* ------------------------------------------------------------------------------
* refloop.spice: reference loop gain, opened at the mirror gate
* ------------------------------------------------------------------------------

VDD    vdd   0     {vdd}
VEN    enx   0     {vdd}
REN    enx   en    1k

* the reference as used
XREF   vdd   0     en    irefc pgc   pgc   epiq_ref
VMC    irefc loadc 0
XLOADC loadc loadc 0     0     sky130_fd_pr__nfet_01v8  w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the reference opened between its diode node and the gates it drives
XLOOP  vdd   0     en    iref  pdiode pmirror  epiq_ref

* break: closed at DC, open above a micro-hertz
LBRK   pdiode pmirror 1e12
CBRK   pmirror inj    1
VINJ   inj   0     dc 0 ac 1

* IREF ammeter into the bias block's input diode
VMI    iref  load  0
XLOAD  load  load  0     0     sky130_fd_pr__nfet_01v8  w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let iref_na      = i(vmc)*1e9
let iref_open_na = i(vmi)*1e9
print iref_na

* the opened loop must be in its running state before its gain means anything
if iref_open_na gt 5
  ac dec 20 1 100meg
  let mag = abs(v(pdiode)/v(pmirror))
  meas ac t0 find mag at=1
  meas ac peak_mag max mag
  let margin_db = -20*log10(peak_mag)
  print margin_db
else
  echo "opened loop not running at its operating point"
end
.endc

.end
