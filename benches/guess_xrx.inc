* Starting guess for the operating point inside the receiver, for the decks
* that instantiate rx_top as xrx and reach their operating point by the
* solver (startup and hbm start from zero by design). Inner nets of cells
* only, never a device's inner node (docs/design-notes.md, Operating point).
* The comparator's last stage is guessed between its two states: with the
* ctle in, the ac deck at fast_cold failed gmin and source stepping until
* the latch had a guess, and a guess of one state stalled the faulted
* receivers whose offset holds the other.
.nodeset v(xrx.vbn)=0.93 v(xrx.vbp)={vdd-1.05} v(xrx.vbcas)=1.7
+ v(xrx.vbcas2)={vdd-0.47} v(xrx.n2)=0.82 v(xrx.tia_out)=1.13
+ v(xrx.ref)=1.13 v(xrx.sig)=1.13 v(xrx.ctp)=1.1 v(xrx.ctn)=1.1
+ v(xrx.xpa.t)=0.28
+ v(xrx.xcmp.o3p)={vdd-0.17} v(xrx.xcmp.o3n)={vdd-0.17} v(xrx.xcmp.e3)={vdd-1.22}
