# An sae gate two stages short did not fail the word-error row

The first candidate for the planted fault that moves a figure of the model
took `sae` from the second stage of its delay chain (`xsaen clki e2 saeb`)
in place of the sixth. `signoff sim` of `model` on a patched copy gave:

| corner | `t_sae_ns` (clock to `olat`) | read margin | word-error probability |
|---|---|---|---|
| ss_1v62_0c | 2.15 (4.51 unpatched) | 6.44 sigma (7.58) | 9.6e-10 (2.7e-13) |
| sf_1v62_0c | 1.97 | 9.20 sigma | 2.8e-19 |

Both stay under the 1e-9 of `word_errors`, and the transistor read was still
right, 2.63 ns at ss. The read margin is set by the keeper more than by the
window: at ss the read current of 61.2 uA (sigma 6.9 uA) must beat a keeper of
5.3 uA plus 17.1 fF times 0.81 V over the window, and a window cut from 3.5 to
1.2 ns adds only 7.6 uA. A design whose `sae` is two stages short is still
inside the limit, so this slip is not a fault the row should catch, and it was
not planted.

Fix: the planted fault ties the second input of the `sae` gate to the clock
(`tests/faults/control_sae_tap.patch`), so that `sae` leaves no window at all.
The replica bitline replaced the chain, and the planted fault moved to the
replica's wordline driver (`tests/faults/replica_driver_enable.patch`).
