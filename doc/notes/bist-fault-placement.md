# March C- bench cases that let controller slips through

The first Icarus bench of the March C- controller passed a controller whose
element 3 counted up, and one whose checkerboard wrote 0x5555 to every word.
Both slips were found by applying them to a copy and running the bench.

The coupling cases were placed where the checkerboard pass changes their sense.
Words 3 and 12 have opposite checkerboard backgrounds, so a rise of word 12
that sets word 3 turns, in the second pass, into a fault that element 2 finds on
the way up at the same address. Bit 8 of words 4 and 14 has a background of 1
in both words, so the second pass swaps rises and falls and element 3 finds a
fall coupling meant for element 4. The intra-word case (word 10, bit 7 forced
low while bit 6 is low) needs only bits that alternate within a word, which
0x5555 in every word still gives.

The cases that test a down element now use two even words and an odd bit,
whose background is 0 in both passes: a rise of word 12 bit 5 sets word 2
bit 5 (found by element 3 at word 2), and a fall of word 14 bit 9 clears
word 4 bit 9 (found by element 4 at word 4). A column case was added in which
word 6 bit 3 is forced to 1 while words 5 and 7 hold 1 in bit 3. A march under
the solid background never leaves a 0 between two 1s in a column, so only a
checkerboard that alternates between words finds it.

The fall transition case at word 8 was found by element 1 instead of element 3,
because the array kept the previous case's words and the cell started at 1.
Each case now starts from an unknown array, as at power-up.

## Slips applied to a copy

| slip | good memory | `failures` | `unknown_outputs` |
|---|---|---|---|
| element 3 counts up | pass | 1 | 0 |
| element 4 counts up | pass | 1 | 0 |
| solid background only | pass | 2 | 0 |
| checkerboard 0x5555 in every word | pass | 1 | 0 |
| element 4 reads and writes the wrong polarity | fail at 15 | 5 | 0 |
| up elements end at word 14 | fail at 15 | 7 | 0 |
| failing address not kept | pass | 8 | 0 |
| compare at the edge that captures the read | fail at 15 | 9 | 0 |
| launch on the rising edge | fail at 0 | 11 | 0 |
| `mem_din` left out of the reset | pass | 0 | 19 |
| model `dout` 30 ns after the edge | fail at 0 | 14 | 0 |
