# Recorded characterisation figures

Each `figures.txt` here is copied unchanged from the run folder of the same name that `make char-runs` wrote into `build/char/` at the working tree of issue 16. `tests/test_char.py` edits copies of them to plant wrong figures. To record them again after a change to the characterisation, run `make char-runs` and copy each folder's `figures.txt` over the one here.
