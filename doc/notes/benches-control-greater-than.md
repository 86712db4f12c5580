# benches: a > in a let line is an output redirection

The first run of the alternating-decision testbench at tt counted 40 wrong decisions in 40 strobes, although the decisions printed by each meas alternated as they should. The line `let high = decision > half` was read by ngspice as `let high = decision` with its output sent to a file named half, so high held the voltage and never equalled the expected bit.

Compare with gt, lt, ge and le in every .control block. The testbench then counted 0 wrong decisions at tt, slow and fast. The pytest stand-in runs of the decks plant wrong decisions and a known search result, so a comparison that does nothing fails there.
