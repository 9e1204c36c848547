# Pattern files at the corners

Generated file, do not edit. It is written by `benches/run_patterns.py`, here by

    python3 benches/run_patterns.py --corners ss_cold,ff_hot --jobs 4 --record doc/pattern_runs.md tests/cases/pattern_shuffled_1.txt tests/cases/pattern_shuffled_2.txt

Each pattern file ran through the pattern bench at 100 MHz (`signoff sim`, one ngspice thread a run), and its waveforms were judged by `benches/pattern_check.py` against the ternary rule applied to the file.
A run that stopped early or printed no figure is listed with its first failure message.

| Pattern | Corner | Exit | errors | state_errors | energy_pj | leakage_na_per_bit | eval_sl_gap_ps | lat_pre_gap_ps | cpu_s | iterations | First failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tests/cases/pattern_shuffled_1.txt` | ss_cold | 0 | 0 | 0 | 3.3098 | 0.068932 | 1992.78 | 440.596 | 2339.26 | 42113 | none |
| `tests/cases/pattern_shuffled_1.txt` | ff_hot | 0 | 0 | 0 | 5.46751 | 18.0533 | 2198.03 | 311.404 | 1753.05 | 31967 | none |
| `tests/cases/pattern_shuffled_2.txt` | ss_cold | 0 | 0 | 0 | 3.32433 | 0.0685187 | 1977.14 | 440.593 | 2299.73 | 41715 | none |
| `tests/cases/pattern_shuffled_2.txt` | ff_hot | 0 | 0 | 0 | 5.49453 | 18.0866 | 2198.05 | 311.405 | 1722.82 | 31755 | none |
