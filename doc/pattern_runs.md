# Pattern files at the corners

Generated file, do not edit. It is written by `benches/run_patterns.py`, here by

    python3 benches/run_patterns.py --corners ss_cold,ff_hot --jobs 4 --record doc/pattern_runs.md tests/cases/pattern_shuffled_1.txt tests/cases/pattern_shuffled_2.txt

Each pattern file ran through the pattern bench at 100 MHz (`signoff sim`, one ngspice thread a run), and its waveforms were judged by `benches/pattern_check.py` against the ternary rule applied to the file.
A run that stopped early or printed no figure is listed with its first failure message.

| Pattern | Corner | Exit | errors | state_errors | retention_errors | energy_pj | leakage_na_per_bit | eval_sl_gap_ps | lat_pre_gap_ps | cpu_s | iterations | First failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tests/cases/pattern_shuffled_1.txt` | ss_cold | 0 | 0 | 0 | 0 | 3.21383 | not printed | 1984.12 | 462.192 | 2857.23 | 44360 | none |
| `tests/cases/pattern_shuffled_1.txt` | ff_hot | 0 | 0 | 0 | 0 | 5.39857 | not printed | 2196.22 | 325.772 | 2311.58 | 33389 | none |
| `tests/cases/pattern_shuffled_2.txt` | ss_cold | 0 | 0 | 0 | 0 | 3.2481 | not printed | 1985.7 | 461.936 | 2842.49 | 44278 | none |
| `tests/cases/pattern_shuffled_2.txt` | ff_hot | 0 | 0 | 0 | 0 | 5.45835 | not printed | 2196.49 | 325.767 | 2334.6 | 33411 | none |
