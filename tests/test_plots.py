#------------------------------------------------------------------------------
# test_plots.py: known answers for the datasheet plots' readers
#------------------------------------------------------------------------------
# Run by make plots_test with build/venv's Python (matplotlib); not part of CI.
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import plots  # noqa: E402

CASES = os.path.join(HERE, "cases")


def trim_rows(ioff, iu=1e-6, zt=30e3, gain=9.0, delta=0.5e-6):
    """rx_trim's rows for a receiver with input offset ioff (A, as a photocurrent into IN) and a
    DAC that sinks (2 c - 31) Iu from IN: vt = Zt (I + idac), vp = gain vt + offset term."""
    rows = {}
    for c in range(32):
        idac = (15.5 - c) * 2 * iu
        for k in (0, 1):
            vt = zt * (idac + k * delta)
            vp = gain * zt * (idac + k * delta + ioff)
            rows[(c, k)] = (vp, vt)
    return rows


class BerCurve(unittest.TestCase):
    def test_known_answer(self):
        ipp, q, ber = plots.read_ber_curve(os.path.join(CASES, "ber_curve_madeup.txt"))
        self.assertEqual(len(ipp), 8)
        self.assertEqual((ipp[0], ipp[-1]), (2.0, 16.0))
        self.assertAlmostEqual(q[4], 6.0)
        self.assertAlmostEqual(ber[4] / (0.5 * math.erfc(6.0 / math.sqrt(2))), 1.0, places=3)

    def test_garbled_fails(self):
        with self.assertRaises(plots.InputError):
            plots.read_ber_curve(os.path.join(CASES, "ber_curve_garbled.txt"))

    def test_missing_fails(self):
        with self.assertRaises(plots.InputError):
            plots.read_ber_curve(os.path.join(CASES, "no_such_ber_curve.txt"))

    def test_columns_swapped_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "b.txt")
            with open(p, "w") as f:
                f.write("# ipp_ua ber q\n2 0.1 1.2\n4 0.01 2.4\n")
            with self.assertRaises(plots.InputError):
                plots.read_ber_curve(p)

    def test_header_with_text_after_the_names(self):
        # the model bench's header: "# ipp_ua q ber: channel model at tt ..."; swapped names still fail
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "b.txt")
            with open(p, "w") as f:
                f.write("# ipp_ua q ber: channel model at tt, code 17 held\n4 -6.9 0.5\n6 4.86 5.9e-7\n")
            ipp, q, ber = plots.read_ber_curve(p)
            self.assertEqual((ipp, q), ([4.0, 6.0], [-6.9, 4.86]))
            with open(p, "w") as f:
                f.write("# ipp_ua ber q: text\n4 0.5 -6.9\n6 5.9e-7 4.86\n")
            with self.assertRaises(plots.InputError):
                plots.read_ber_curve(p)

    def test_ber_above_one_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "b.txt")
            with open(p, "w") as f:
                f.write("# ipp_ua q ber\n2 1.2 0.1\n4 2.4 2\n")
            with self.assertRaises(plots.InputError):
                plots.read_ber_curve(p)

    def test_plot_small_png8(self):
        with tempfile.TemporaryDirectory() as d:
            rc = plots.main(["ber", "--img", d, "--caption", "made-up data (tests/cases/ber_curve_madeup.txt)",
                             "tt=" + os.path.join(CASES, "ber_curve_madeup.txt")])
            self.assertEqual(rc, 0)
            p = os.path.join(d, "ds_ber.png")
            self.assertLess(os.path.getsize(p), 60000)
            from PIL import Image
            with Image.open(p) as im:
                self.assertEqual(im.mode, "P")

    def test_plot_garbled_writes_nothing(self):
        with tempfile.TemporaryDirectory() as d:
            rc = plots.main(["ber", "--img", d, "tt=" + os.path.join(CASES, "ber_curve_madeup.txt"),
                             "ss_cold=" + os.path.join(CASES, "ber_curve_garbled.txt")])
            self.assertEqual(rc, 1)
            self.assertFalse(os.path.exists(os.path.join(d, "ds_ber.png")))


class Trim(unittest.TestCase):
    def test_offset_left_known_answer(self):
        # 3 uA into IN: code 17 sinks (2 * 17 - 31) = 3 units from IN and cancels it.
        left, best = plots.trim_offsets(trim_rows(3e-6))
        self.assertEqual(best, 17)
        self.assertAlmostEqual(left[17] * 1e6, 0.0, places=6)
        self.assertAlmostEqual(left[0] * 1e6, 34.0, places=6)
        self.assertAlmostEqual(left[31] * 1e6, -28.0, places=6)

    def test_offset_sign(self):
        left, best = plots.trim_offsets(trim_rows(-3e-6))
        self.assertEqual(best, 14)
        self.assertAlmostEqual(left[0] * 1e6, 28.0, places=6)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "run.log")
            with open(p, "w") as f:
                for (c, k), (vp, vt) in sorted(trim_rows(0).items()):
                    if c != 7:
                        f.write(f"trim {c} {k} {vp} {vt}\n")
            with self.assertRaises(plots.InputError):
                plots.read_trim_rows(p)

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "run.log")
            with open(p, "w") as f:
                for (c, k), (vp, vt) in sorted(trim_rows(0).items()):
                    f.write(f"trim {c} {k} {vp} {'x' if c == 3 else vt}\n")
            with self.assertRaises(plots.InputError):
                plots.read_trim_rows(p)


class Frame(unittest.TestCase):
    def square(self, t, period, rise, high):
        """0/1.8 V clock with a rise at 'rise' (mod period), high for 'high'."""
        return [1.8 if ((x - rise) % period) < high else 0.0 for x in t]

    def test_frame_zero_known_answer(self):
        t = [i * 1e-12 for i in range(40000)]  # 40 ns in 1 ps steps
        ck = self.square(t, 4e-9, 3.5e-9, 2e-9)     # CK rises at 3.5 ns, low over [1.5, 3.5]
        ck2 = self.square(t, 2e-9, 0.5e-9, 1e-9)    # CK2 low over 0 +- 0.5 and 2 +- 0.5
        z = plots.frame_zero(t, ck, ck2, 1.8, 10e-9)
        # first CK rise after 10 ns is 11.5 ns; 12.0 ns lies in CK2's low phase [11.5, 12.5]
        self.assertAlmostEqual(z * 1e9, 12.0, places=2)

    def test_frame_zero_wrong_phase_fails(self):
        t = [i * 1e-12 for i in range(40000)]
        ck = self.square(t, 4e-9, 3.5e-9, 2e-9)
        ck2 = self.square(t, 2e-9, 1.5e-9, 1e-9)    # CK2 high 0.5 ns after CK rises
        with self.assertRaises(plots.InputError):
            plots.frame_zero(t, ck, ck2, 1.8, 10e-9)

    def test_fold(self):
        t = [i * 0.1e-9 for i in range(201)]       # 0 .. 20 ns
        segs = plots.fold(t, t, 2e-9, 0.0, 20e-9)  # windows [t0 + 4k - 1, t0 + 4k + 5] ns
        self.assertEqual(len(segs), 4)             # k = 0 .. 3 lie within 0 .. 20 ns
        xs, ys = segs[1]
        self.assertTrue(-1.0 - 1e-6 <= xs[0] * 1e9 < -0.89)   # the window's first sample
        self.assertTrue(4.89 < xs[-1] * 1e9 <= 5.0 + 1e-6)     # and its last
        for x, y in zip(xs, ys):                               # frame time = t - (t0 + 4 ns)
            self.assertAlmostEqual((y - x) * 1e9, 6.0, places=6)

    def test_wrdata_columns(self):
        x, (a, b) = plots.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), 2)
        self.assertEqual(b[0], 1.8)
        with self.assertRaises(plots.InputError):
            plots.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), 1)
        with self.assertRaises(plots.InputError):
            plots.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), 2)


if __name__ == "__main__":
    unittest.main()
