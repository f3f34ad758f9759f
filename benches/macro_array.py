"""The array's words and rows as every deck generator sees them."""

WORDS = 16
BITS = 16

# the subcircuits a harness can hold: the whole macro, or its critical path (benches/path.sp)
WHOLE_TOP = "pukora"
PATH_TOP = "pukora_path"


def checkerboard(word, inverse=False):
    value = 0x5555 if word % 2 == 0 else 0xAAAA
    return value ^ 0xFFFF if inverse else value


# access, timing and energy: two words at complementary addresses, every address bit toggles
ZERO_WORD = 5
ONES_WORD = 10
# the rows that the critical path holds as cells in every column
PATH_ROWS = (ZERO_WORD, ONES_WORD)
ACCESS_ARRAY = [0x0000 if w == ZERO_WORD else 0xFFFF if w == ONES_WORD else checkerboard(w)
                for w in range(WORDS)]
