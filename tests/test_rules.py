import json
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

RULES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "rules.py")
ACTIV, CONT, PSD, NWELL, M1, M3, TM2 = (1, 0), (6, 0), (14, 0), (31, 0), (8, 0), (30, 0), (134, 0)


def tie(x, y, contacted=True):
    shapes = [(ACTIV, x, y, x + 2, y + 2), (PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)]
    if contacted:
        shapes += [(CONT, x + 0.92, y + 0.92, x + 1.08, y + 1.08), (M1, x + 0.8, y + 0.8, x + 1.2, y + 1.2)]
    return shapes


def ring(ld, x1, y1, x2, y2, w):
    return [(ld, x1, y1, x2, y1 + w), (ld, x1, y2 - w, x2, y2),
            (ld, x1, y1, x1 + w, y2), (ld, x2 - w, y1, x2, y2)]


def pair(ld, width, length, space, x=0, y=0):
    return [(ld, x, y, x + width, y + length), (ld, x + width + space, y, x + 2 * width + space, y + length)]


CASES = {
    "lu_far_strip": tie(0, 0) + [(ACTIV, 4, 0.5, 60, 1.5)],
    # the npn13G2's substrate ring: Activ in pSD, no Cont, no Metal1
    "lu_uncontacted": ring(ACTIV, 0, 0, 8, 8, 0.5) + ring(PSD, -0.2, -0.2, 8.2, 8.2, 0.9) + [(ACTIV, 3, 3, 5, 5)],
    "lu_near": tie(0, 0) + [(ACTIV, 4, 0, 14, 2), (NWELL, 40, 0, 50, 10), (ACTIV, 42, 2, 48, 8)],
    "m1_wide_pair": pair(M1, 1, 5, 0.20) + pair(M1, 12, 12, 0.40, y=20),
    "m3_wide_pair": pair(M3, 1, 5, 0.22) + [(M3, 0, 20, 1, 25), (M3, 1.22, 20, 1.42, 25)],
    "tm2_wide_pair": pair(TM2, 6, 60, 4),
    "legal": pair(M1, 1, 5, 0.22) + pair(M1, 0.3, 5, 0.20, x=10) + pair(M1, 12, 12, 0.60, y=20)
    + pair(M3, 1, 5, 0.24) + [(M3, 10, 0, 11, 1), (M3, 11.22, -2, 11.42, 3)] + pair(TM2, 6, 60, 5, x=40),
}


def draw(path, shapes, top="TOP"):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for (l, t), x1, y1, x2, y2 in shapes:
        cell.shapes(ly.layer(l, t)).insert(db.DBox(x1, y1, x2, y2))
    ly.write(path)


class Rules(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def run_rules(self, case, *args, env=None):
        path = os.path.join(self.tmp.name, case + ".gds")
        if case in CASES:
            draw(path, CASES[case])
        r = subprocess.run([sys.executable, RULES, path, *args], capture_output=True, text=True,
                           env=dict(os.environ, **(env or {})))
        counts = {m[1]: int(m[2]) for m in re.finditer(r"^(\S+): (\d+) ", r.stdout, re.M)}
        return r.returncode, counts, r.stdout + r.stderr

    def assert_only(self, case, flagged):
        rc, counts, out = self.run_rules(case)
        self.assertEqual(len(counts), 12, out)
        self.assertEqual({k for k, n in counts.items() if n}, set(flagged), out)
        self.assertEqual(rc, 1 if flagged else 0, out)
        self.assertIn("rules: FAIL" if flagged else "rules: PASS", out)
        return counts

    def test_lu_far_strip(self):
        self.assert_only("lu_far_strip", ["LU.b"])

    def test_lu_uncontacted_tie(self):
        self.assert_only("lu_uncontacted", ["LU.b"])

    def test_lu_near_contacted_tie(self):
        self.assert_only("lu_near", [])

    def test_m1_wide_pair(self):
        counts = self.assert_only("m1_wide_pair", ["M1.e", "M1.f"])
        self.assertEqual((counts["M1.e"], counts["M1.f"]), (1, 1))

    def test_m3_wide_pair(self):
        counts = self.assert_only("m3_wide_pair", ["M3.e"])
        self.assertEqual(counts["M3.e"], 2)

    def test_tm2_wide_pair(self):
        self.assert_only("tm2_wide_pair", ["TM2.bR"])

    def test_legal(self):
        self.assert_only("legal", [])

    def test_missing_file(self):
        rc, counts, out = self.run_rules("missing")
        self.assertEqual((rc, counts), (2, {}), out)
        self.assertIn("no such file", out)

    def test_garbled_file(self):
        path = os.path.join(self.tmp.name, "garbled.gds")
        draw(path, CASES["legal"])
        with open(path, "rb") as f:
            whole = f.read()
        for text in (whole[:300], b"not a layout\n"):
            with open(path, "wb") as f:
                f.write(text)
            rc, counts, out = self.run_rules("garbled")
            self.assertEqual((rc, counts), (2, {}), out)
            self.assertIn("cannot read", out)

    def test_missing_top_cell(self):
        draw(os.path.join(self.tmp.name, "cell.gds"), CASES["legal"])
        rc, counts, out = self.run_rules("cell", "dowref_core")
        self.assertEqual((rc, counts), (2, {}), out)
        self.assertIn("no top cell dowref_core", out)

    def test_missing_rule_value(self):
        with open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks",
                               "sg13g2_tech_default.json")) as f:
            rules = json.load(f)
        del rules["drc_rules"]["Mn_e_cr"]
        path = os.path.join(self.tmp.name, "rules.json")
        with open(path, "w") as f:
            json.dump(rules, f)
        rc, counts, out = self.run_rules("legal", env={"RULES_JSON": path})
        self.assertEqual(rc, 2, out)
        self.assertIn("Mn_e_cr missing", out)
        self.assertNotIn("rules: PASS", out)


if __name__ == "__main__":
    unittest.main()
