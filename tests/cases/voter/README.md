values.csv and typ_1p20V_25C_run.txt come from a run of `signoff sim signoff/stave.toml voter --schematic`, trimmed to the voter rows: values.csv is the run's spec/values.csv, and typ_1p20V_25C_run.txt is its spec/voter/typ_1p20V_25C/run.log, renamed because the project ignores *.log. On the schematic the two C splits print the same threshold, which signoff keeps once in values.csv, so the tests read the sixth value from the log.
