# Sequencer reader cases

The files in this folder are ngspice outputs of the power sequencer in sequencer/, and tests/test_sequence.py reads them to test the state reader. They are generated, so you should never edit them by hand. The stored files were made by ngspice-45 from the 13-state sequencer with the 13-bit bias-wait counter (8192 clocks), clocked by the d_osc digital clock of the bench.

## Decks

| File | Deck |
|---|---|
| normal.out | `normal_lines()` of tests/test_sequencer.py, the normal sequence on model rails |
| two_tables.out | `normal_lines(prints=["eprint xseq.den_vddnom xseq.drf_en"])`, the same deck with a second eprint table |

The normal sequence test in tests/test_sequencer.py compares its own run with normal.out, so it fails when the sequencer changes and these files go stale.

## Regenerating

You regenerate the files in an empty scratch folder that holds copies of sequencer/pa_sequencer.spice and sequencer/pa_sequencer.state, because the deck includes the subcircuit by its bare name and d_state reads its state file from the working folder. Write each deck there from the project root with

```
.venv/bin/python -c "from tests.test_sequencer import normal_lines; print('\n'.join(normal_lines()))" > scratch/normal.sp
```

where scratch is that folder, and the second deck likewise, then run `ngspice -b normal.sp > normal.out` and `ngspice -b two_tables.sp > two_tables.out` in that folder. Each run takes a few seconds. Copy the standard output here unchanged. Note that the ngspice progress lines (Reference value) end in carriage returns, and they are kept.
