import importlib.util
import os
import re
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "polyphase.spice")
spec = importlib.util.spec_from_file_location("post_polyphase", os.path.join(ROOT, "bench", "post_polyphase.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

BITS = 6
SOURCE = re.compile(r"^vt([iq])(\d) t\1\2_src 0 pulse\(0 \{vdd\} \{start(?:\+(\d+)\*dwell)?\} \{tedge\} \{tedge\} "
                    r"\{(\d*)\*?dwell(?:-tedge)?\} \{(\d+)\*dwell\} (\d+)\)$")
CROSSINGS = os.path.join(ROOT, "bench", "crossings.sh")
EDIT = re.compile(r"^\s*edit \"\$deck\.new\" '([^']*)' (\d+) \\?\s*'([^']*)'$", re.M)


def read_sources(text):
    """{(side, bit): (delay, width, period, count)} in dwells, from the deck's trim pulse sources."""
    sources = {}
    for line in text.splitlines():
        if not line.startswith("vt"):
            continue
        found = SOURCE.match(line)
        if not found:
            raise ValueError(f"unreadable trim source: {line}")
        side, bit, delay, width, period, count = found.groups()
        sources[side, int(bit)] = (int(delay or 0), int(width or 1), int(period), int(count))
    return sources


def level(source, dwell):
    """The pulse's level (0 or 1) in the middle of the given dwell."""
    delay, width, period, count = source
    since = dwell + 0.5 - delay
    return int(0 <= since < period * count and since % period < width)


def decode(sources, dwell):
    """Signed code of one dwell: the Q side's bits less the I side's."""
    i_side = sum(level(sources["i", bit], dwell) << bit for bit in range(BITS))
    q_side = sum(level(sources["q", bit], dwell) << bit for bit in range(BITS))
    if i_side and q_side:
        raise ValueError(f"dwell {dwell}: both sides on")
    return q_side - i_side


def cut_to_ends(text):
    """The polyphase deck as the crossings script cuts it, each edit's line count checked as the script does."""
    with open(CROSSINGS) as stream:
        script = stream.read().replace("\\\n", "")
    edits = EDIT.findall(script)
    if len(edits) != 3:
        raise ValueError(f"{len(edits)} deck edits found in the crossings script, 3 expected")
    for pattern, count, command in edits:
        found = sum(1 for line in text.splitlines() if re.search(pattern, line))
        if found != int(count):
            raise ValueError(f"'{pattern}' matches {found} lines, {count} expected")
        text = subprocess.run(["sed", "-E", "-e", command], input=text, capture_output=True, text=True,
                              check=True).stdout
    return text


class Codes(unittest.TestCase):
    def setUp(self):
        with open(DECK) as stream:
            self.text = stream.read()
        self.sources = read_sources(self.text)

    def test_every_bit_has_a_source(self):
        self.assertEqual(sorted(self.sources), [(side, bit) for side in "iq" for bit in range(BITS)])

    def test_each_dwell_holds_its_code(self):
        full = post.FULL_CODE
        self.assertEqual(full, 2 ** BITS - 1)
        codes = [decode(self.sources, dwell) for dwell in range(2 * full + 1)]
        self.assertEqual(codes, list(range(-full, full + 1)))

    def test_record_covers_every_dwell(self):
        self.assertIn(f"let stop = start + {2 * post.FULL_CODE + 1}*dwell", self.text)

    def test_bits_reach_the_block_msb_first(self):
        line = next(line for line in self.text.splitlines() if line.startswith("xpoly "))
        nodes = line.split()[5:5 + 2 * BITS]
        self.assertEqual(nodes, [f"t{side}{bit}" for side in "iq" for bit in range(BITS - 1, -1, -1)])

    def test_swapped_bits_are_caught(self):
        swapped = dict(self.sources)
        swapped["q", 0], swapped["q", 1] = self.sources["q", 1], self.sources["q", 0]
        codes = [decode(swapped, dwell) for dwell in range(2 * post.FULL_CODE + 1)]
        self.assertNotEqual(codes, list(range(-post.FULL_CODE, post.FULL_CODE + 1)))

    def test_crossings_cut_holds_the_ends(self):
        cut = cut_to_ends(self.text)
        sources = read_sources(cut)
        self.assertEqual([decode(sources, dwell) for dwell in range(3)], [-post.FULL_CODE, 0, post.FULL_CODE])
        self.assertIn("let stop = start + 3*dwell", cut)

    def test_crossings_cut_refuses_a_changed_deck(self):
        with self.assertRaises(ValueError):
            cut_to_ends(self.text.replace("vti5 ", "* vti5 ", 1))

    def test_garbled_source_raises(self):
        with self.assertRaises(ValueError):
            read_sources("vti5 ti5_src 0 pulse(0 {vdd} {start} {tedge})\n")


if __name__ == "__main__":
    unittest.main()
