# Test inputs

| File | Made by, in this folder |
|---|---|
| `wrdata_pulse.txt` | `ngspice -b wrdata_pulse.cir` |
| `wrdata_truncated.txt` | `head -c 3280 wrdata_pulse.txt > wrdata_truncated.txt`, which cuts a row in half |
| `wrdata_garbled.txt` | `sed '31s/1\.79791160e+00/1.79q91160e+00/' wrdata_pulse.txt > wrdata_garbled.txt`, which damages one number |
| `op_rescued.log` | `stdbuf -oL ngspice -b op_rescued.cir > op_rescued.log 2>&1` |
| `op_fallback.log` | `stdbuf -oL ngspice -b op_fallback.cir > op_fallback.log 2>&1` |
| `op_failed.log` | `stdbuf -oL ngspice -b op_failed.cir > op_failed.log 2>&1`, which exits with 1 |

The `op_*` decks use the options `noopiter`, `gminsteps` and `srcsteps` to
force each way to an operating point, and a failure, so the logs carry the
messages that ngspice 45 prints.
