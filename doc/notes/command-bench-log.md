# Model figures are in command.log

The datasheet takes the access time at every corner from the `access` run
folders, where `benches/measure.py` prints it into `post.log`, and the
model's figures from the `model` run folders. Those were expected in
`run.log` or `post.log` as well, but signoff keeps neither for a command
bench: it writes the command's output to `command.log` in the corner's
folder. `run.log` is a deck's ngspice log, and `post.log` the output of a
deck's `post` script. A generator that read only those two would print every
model figure as "not measured in this run" after a run of the `model` bench,
and no check would catch it.

`doc/datasheet.py` therefore reads `post.log`, then `command.log`, then
`run.log`, and takes a figure from the first that prints it. A value that is
not a finite number, or a name printed twice with different values, stops
the generator. The fixture run in `tests/cases/datasheet/` keeps the model's
figures in `command.log` at two corners and in `run.log` at the third. No
run of the `model` bench existed when this was written, so the file name
rests on how signoff runs a command bench, not on a run.
