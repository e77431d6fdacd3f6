Inputs of tests/test_dsm_bench.py (the modulator bench's readers): files
written here by hand, each broken in one way that tb/run_dsm.py must refuse.

| file | what is wrong |
|---|---|
| fix_garbled.txt | a sample that is not an integer |
| fix_no_header.txt | no `frac` first line |
| prof_garbled.txt | a sample line with a non-integer y |
| prof_bad_tag.txt | a tag that is none of H, R, S, O |
