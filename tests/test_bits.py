"""The model's translation and search (model/logic.py) against the logic's own bit dump.

build/logic/bits.txt comes from tests/bits_tb.sv (make bits-dump): each code's frame at several
loaded radices, and the logic's search against an ideal relaxation DAC at several r0.
"""

import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import logic  # noqa: E402

DUMP = os.path.join(ROOT, "build", "logic", "bits.txt")


def read_dump(path):
    """Blocks {radix: (m, {code: bits})} and search lines [(r0, radix, m)]."""
    blocks, searches = {}, []
    current = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "radix" and len(fields) == 4 and fields[2] == "m":
                current = int(fields[1])
                blocks[current] = (int(fields[3]), {})
            elif fields[0] == "search" and len(fields) == 4:
                searches.append((float(fields[1]), int(fields[2]), int(fields[3])))
            elif len(fields) == 2 and current is not None and set(fields[1]) <= {"0", "1"}:
                blocks[current][1][int(fields[0])] = fields[1]
            else:
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}")
    return blocks, searches


def ideal_search(r0):
    """The logic's search on an ideal relaxation DAC: V proportional to the sum of b_i r0^i."""
    def decide(step, bits_a, bits_b):
        weights = r0 ** np.arange(len(bits_a))
        return int(np.dot(bits_b, weights) > np.dot(bits_a, weights))
    return logic.search(decide)


class OwnReading(unittest.TestCase):
    """Checks that need no dump: the logic's reset constants are its own r = 2 gain correction."""

    def test_radix_two_gives_reset_constants(self):
        self.assertEqual(logic.gain_correction(logic.Q_HALF), (logic.M_TWO, logic.TOP_TWO))

    def test_reciprocal_of_two(self):
        self.assertEqual(logic.reciprocal(logic.RADIX_TWO), logic.Q_HALF)

    def test_radix_below_one_is_raised(self):
        self.assertEqual(logic.load_radix(100)[0], logic.RADIX_ONE + 1)

    def test_translation_sums_to_the_code(self):
        radix, q, m, top = logic.load_radix(6758)
        codes = np.array([0, 1, 393, 511, 1023])
        bits = logic.translate_codes(codes, top, q, m)
        weights = np.array(logic.weights(top, q, m)[::-1], dtype=float) / 4096 / 4
        self.assertTrue(np.all(np.abs(bits @ weights - codes) < 0.5))


class AgainstDump(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not os.path.isfile(DUMP):
            raise unittest.SkipTest("no dump")
        cls.blocks, cls.searches = read_dump(DUMP)

    def test_dump_is_whole(self):
        self.assertGreaterEqual(len(self.blocks), 4)
        self.assertGreaterEqual(len(self.searches), 5)
        for radix, (m, codes) in self.blocks.items():
            self.assertEqual(sorted(codes), list(range(1024)), f"radix {radix}")
            self.assertTrue(all(len(bits) == m for bits in codes.values()), f"radix {radix}")

    def test_m_of_each_loaded_radix(self):
        for radix, (m, _) in self.blocks.items():
            with self.subTest(radix=radix):
                self.assertEqual(logic.load_radix(radix)[2], m)

    def test_frame_bits_of_every_code(self):
        for radix, (m, codes) in self.blocks.items():
            _, q, model_m, top = logic.load_radix(radix)
            bits = logic.translate_codes(np.arange(1024), top, q, model_m)
            model = ["".join(str(b) for b in row) for row in bits]
            misses = [code for code in range(1024) if model[code] != codes[code]]
            with self.subTest(radix=radix):
                self.assertEqual(misses, [], f"radix {radix}: codes {misses[:8]} differ")

    def test_search_on_an_ideal_dac(self):
        for r0, radix, m in self.searches:
            with self.subTest(r0=r0):
                found, found_m, _ = ideal_search(r0)
                self.assertEqual((found, found_m), (radix, m))


if __name__ == "__main__":
    result = unittest.main(exit=False).result
    # a missing dump is a failure, never a pass
    missing = not os.path.isfile(DUMP)
    if missing:
        print(f"FAILED: {DUMP} is missing (make bits-dump)", file=sys.stderr)
    sys.exit(0 if result.wasSuccessful() and not missing else 1)
