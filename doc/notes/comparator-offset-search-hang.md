# Offset search hung on a deck that did not load

A fixture with an undefined parameter made ngspice ask "Run Spice anyway? y/n" on the pipe that carries the search commands, and the search then waited for output that never came. `measure/offset.py` now loads the run deck once in batch mode before it opens the interactive session, fails if the deck does not load, and gives every compare 300 s at most. The case was found by the pytest case `test_main_exits_nonzero_when_ngspice_fails`.
