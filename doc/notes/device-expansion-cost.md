# Five minutes before the first time step

Each kit transistor is a subcircuit that carries every model bin of its
device, and ngspice copies those cards for each instance. For the 3,258
devices of the whole macro this takes about five minutes and 3 GB of memory
before the operating point, and the time grows faster than the device count
(2.8 s for 500 lone transistors, 10 s for 1,000 and 59 s for 2,000, one thread each).

Nothing in the circuit can change this, so the whole-macro testbenches are
kept few and each runs every check it can in one deck. At most six of them fit
side by side in the 24 GB of a CI machine.
