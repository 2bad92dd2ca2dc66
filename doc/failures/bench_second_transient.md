# Benches that ran their transient twice

The macro, leak, cosim, decoder, timing and delay decks carry their analysis as a `.tran` line and start it with
`run` inside a `.control` block, so that the block can write the record and compute figures. ngspice in batch mode
executes the control block and then runs the netlist's analyses once more, so each of these decks simulated
everything twice and printed its `.meas` figures twice. The second pass was found in a macro run's log, where
"Initial Transient Solution" appears two times, and it is why the first whole-macro runs took about 39 minutes.
It also explains the measures that failed on their second evaluation (see the note on the macro measures).

Each such control block now ends with `quit`, which stops the batch run after the block. A two-line deck
confirmed the count: one transient with `quit`, two without it.
