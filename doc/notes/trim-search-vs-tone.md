# Production trim: the picked code is not always the best tone-SNDR code

Seen: `tests/test_trim_search.py::test_picked_code_is_the_best_tone_sndr_code` (a listed miss,
xfail). On the model's built-in ideal loop with the noise estimate of the architecture's noise
budget added, the production search (DC input 1/16 FS, three seeds, least in-band noise) picks
code 8 (71.03 dB at -6 dBFS, 65536 clocks, one seed), while the best single-seed tone SNDR is at
code 7 (71.23 dB).

Cause: codes 6 to 10 read within 0.26 dB of each other, about the scatter of one 65536-clock
reading; the search's own resolution (2.5 % on the mean of three seeds) cannot split them
either. The two criteria (noise under a DC input against SNDR of a tone) are equal to within
that scatter.

Kept: the test stays in as a listed miss (signoff/pending, trim_search_tone). A passing test
holds the picked code within 0.5 dB of the best tone SNDR.
