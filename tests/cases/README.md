# Test inputs

| File | Made by, in this folder |
|---|---|
| `wrdata_pulse.txt` | `ngspice -b wrdata_pulse.cir` |
| `wrdata_truncated.txt` | `head -c 3280 wrdata_pulse.txt > wrdata_truncated.txt`, which cuts a row in half |
| `wrdata_garbled.txt` | `sed '31s/1\.79791160e+00/1.79q91160e+00/' wrdata_pulse.txt > wrdata_garbled.txt`, which damages one number |
