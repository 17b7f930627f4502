* test input written for newcornerleak's tests: a deck that quits before its done marker
* ======================================================================
* batch_quits_early.sp  deck that stops before its done marker
* ======================================================================
VDD VDD 0 1.2
R1  VDD 0 1k
.control
echo newcornerleak state 0
op
print i(VDD)
quit
echo newcornerleak done
.endc
.end
