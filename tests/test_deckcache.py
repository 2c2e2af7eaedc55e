"""Deck cache tests"""
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402

DECK = """cache test deck
.include header.spice
R1 a 0 1k
V1 a 0 {vset}
.control
op
print v(a)
echo "ia_ma = $&@v1[i]"
.endc
.end
"""


class DeckCache(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.cache = self.tmp / "cache"
        patch = mock.patch.object(spice, "CACHE", self.cache)
        patch.start()
        self.addCleanup(patch.stop)
        spice._DIGESTS.clear()

    def folder(self, name, value, where):
        # header includes a parameter file by its absolute path, as signoff's does
        params = self.tmp / where / "params.spice"
        params.parent.mkdir(parents=True, exist_ok=True)
        params.write_text(f".param vset={value}\n")
        run_dir = self.tmp / name
        run_dir.mkdir()
        (run_dir / "header.spice").write_text(f'.include "{params}"\n')
        (run_dir / ".spiceinit").write_text("set num_threads=1\n")
        return run_dir

    def test_same_text_elsewhere_same_key(self):
        a = self.folder("a", 0.7, "pa")
        b = self.folder("b", 0.7, "pb")
        self.assertEqual(spice.deck_key(DECK, a), spice.deck_key(DECK, b))

    def test_included_value_changes_key(self):
        a = self.folder("a", 0.7, "pa")
        b = self.folder("b", 1.4, "pb")
        self.assertNotEqual(spice.deck_key(DECK, a), spice.deck_key(DECK, b))

    def test_deck_text_changes_key(self):
        a = self.folder("a", 0.7, "pa")
        self.assertNotEqual(spice.deck_key(DECK, a), spice.deck_key(DECK.replace("1k", "2k"), a))

    def test_comment_lines_keep_key(self):
        a = self.folder("a", 0.7, "pa")
        b = self.folder("b", 0.7, "pb")
        (b / "header.spice").write_text("* corner tt vdd=0.7\n" + (b / "header.spice").read_text())
        self.assertEqual(spice.deck_key(DECK, a), spice.deck_key(DECK, b))

    def test_missing_include_fails(self):
        a = self.folder("a", 0.7, "pa")
        (a / "header.spice").write_text('.include "/nonexistent/nokit.spice"\n')
        with self.assertRaises(spice.SpiceError):
            spice.deck_key(DECK, a)

    def test_second_run_is_read_from_the_cache(self):
        a = self.folder("a", 0.7, "pa")
        b = self.folder("b", 0.7, "pb")
        first = spice.run(DECK, a, "t", timeout=60, niceness=0, cache=True)
        self.assertIn("ia_ma", first)
        # no simulator on the second call: a hit must not start one
        with mock.patch.object(spice.subprocess, "run", side_effect=AssertionError("ngspice started")):
            second = spice.run(DECK, b, "t", timeout=60, niceness=0, cache=True)
        self.assertEqual(first, second)
        self.assertEqual((b / "t.log").read_text(), first)

    def test_changed_value_runs_again(self):
        a = self.folder("a", 0.7, "pa")
        b = self.folder("b", 1.4, "pb")
        fa = spice.figures(spice.run(DECK, a, "t", timeout=60, niceness=0, cache=True))
        fb = spice.figures(spice.run(DECK, b, "t", timeout=60, niceness=0, cache=True))
        self.assertAlmostEqual(fb["ia_ma"][0] / fa["ia_ma"][0], 2.0, places=3)

    def test_failed_deck_is_not_kept(self):
        a = self.folder("a", 0.7, "pa")
        bad = DECK.replace("op\n", "op\necho \"error: planted\"\n")
        with self.assertRaises(spice.SpiceError):
            spice.run(bad, a, "t", timeout=60, niceness=0, cache=True)
        self.assertFalse(list(self.cache.glob("*.log")) if self.cache.exists() else [])


if __name__ == "__main__":
    unittest.main()
