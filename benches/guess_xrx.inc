* Starting guess for the operating point (it moves no solution) inside the
* receiver, for the decks that instantiate rx_top as xrx and reach their
* operating point by the solver (not the uic decks: startup and hbm start
* from zero by design). The bias lines (VBN about 0.93 V, VBP about
* VDD - 1.05 V, VBCAS about 1.7 V, VBCAS2 = VDD - 0.47 V), the TIA's input
* (VBE of Q1) and output, the reference low-pass and the post-amp's tail
* node (about 0.28 V). Inner nets of cells only, never a device's inner
* node (docs/design-notes.md, Operating point).
.nodeset v(xrx.vbn)=0.93 v(xrx.vbp)={vdd-1.05} v(xrx.vbcas)=1.7
+ v(xrx.vbcas2)={vdd-0.47} v(xrx.n2)=0.82 v(xrx.tia_out)=1.13
+ v(xrx.ref)=1.13 v(xrx.sig)=1.13 v(xrx.xpa.t)=0.28
