import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))

import measure  # noqa: E402

US = 1e-6
EDGE = 1e-9


def pwl(grid, corners):
    return [measure.value_at([t for t, _ in corners], [v for _, v in corners], t) for t in grid]


def pulse_train(grid, highs, low=0.0, high=1.8):
    """A logic signal high over each (start, end), with 1 ns edges."""
    corners = [(0.0, low)]
    for start, end in highs:
        corners += [(start, low), (start + EDGE, high), (end, high), (end + EDGE, low)]
    if corners[-1][0] < grid[-1]:
        corners.append((grid[-1], low))
    return pwl(grid, corners)


def grid_of(*times, end):
    points = {0.0, end}
    for t in times:
        points.update(point for point in (t, t + EDGE) if point <= end)
    step = end / 4000
    points.update(i * step for i in range(4001))
    return sorted(points)


class Regulation(unittest.TestCase):
    def waves(self, gate_highs, pfet_lows, en_highs, end=950 * US):
        edges = [t for pair in gate_highs + pfet_lows + en_highs for t in pair]
        grid = grid_of(10 * US, 100 * US, 500 * US, 510 * US, 560 * US, 900 * US, 912 * US, *edges, end=end)
        vout = pwl(grid, [(0, 1.15), (100 * US, 1.21), (500 * US, 1.2), (510 * US, 1.195), (560 * US, 1.21),
                          (900 * US, 1.2), (912 * US, 1.197), (end, 1.2)])
        pg = [v for v in vout]
        pfet = pulse_train(grid, pfet_lows, high=1.0)
        pg = [v - v * p for v, p in zip(vout, pfet)]
        return {
            'time': grid,
            'v(vout)': vout,
            'v(vesr)': [0.0] * len(grid),
            'v(vin)': [0.05] * len(grid),
            'i(vgen)': [-2e-3] * len(grid),
            'v(vdd)': [1.8] * len(grid),
            'i(vrail)': [-1e-6] * len(grid),
            'i(vload)': [20e-6] * len(grid),
            'v(xdut.bias_ok)': pulse_train(grid, [(10 * US, end)]),
            'v(xdut.en)': pulse_train(grid, en_highs),
            'v(xdut.ng)': pulse_train(grid, gate_highs),
            'v(xdut.pg)': pg,
        }

    def standard(self, **change):
        arguments = dict(
            gate_highs=[(20 * US, 28 * US), (501 * US, 509 * US)],
            pfet_lows=[(28.1 * US, 28.5 * US), (509.1 * US, 509.4 * US)],
            en_highs=[(5 * US, 100 * US), (500 * US, 560 * US), (900 * US, 949 * US)])
        arguments.update(change)
        return measure.regulation(self.waves(**arguments))

    def test_valley_and_efficiency(self):
        figures = self.standard()
        self.assertAlmostEqual(figures['valley'], 1.195, places=6)
        # load energy over 500 to 900 us: 20 uA times the mean output over the three ramps
        e_load = 20e-6 * (0.5 * (1.2 + 1.195) * 10 * US + 0.5 * (1.195 + 1.21) * 50 * US
                          + 0.5 * (1.21 + 1.2) * 340 * US)
        e_in = (0.05 * 2e-3 + 1.8 * 1e-6) * 400 * US
        self.assertAlmostEqual(figures['efficiency'], 100 * e_load / e_in, delta=0.01)
        self.assertAlmostEqual(figures['cycle_us'], 400, places=3)
        self.assertEqual(figures['en_edges'], 1)
        self.assertEqual(figures['short_on'], 0)
        self.assertEqual(figures['pfet_closures'], 1)
        self.assertAlmostEqual(figures['edge_step_ns'], 1, delta=1e-6)

    def test_capacitor_energy_counts(self):
        figures = self.standard(en_highs=[(5 * US, 100 * US), (500 * US, 560 * US), (912 * US, 949 * US)])
        e_load = 20e-6 * (0.5 * (1.2 + 1.195) * 10 * US + 0.5 * (1.195 + 1.21) * 50 * US
                          + 0.5 * (1.21 + 1.2) * 340 * US + 0.5 * (1.2 + 1.197) * 12 * US)
        e_cap = 0.5 * 4.7e-6 * (1.197 ** 2 - 1.2 ** 2)
        e_in = (0.05 * 2e-3 + 1.8 * 1e-6) * 412 * US
        self.assertAlmostEqual(figures['efficiency'], 100 * (e_load + e_cap) / e_in, delta=0.01)

    def test_en_toggling_before_the_first_pulse_ignored(self):
        figures = self.standard(en_highs=[(5 * US, 7 * US), (8 * US, 100 * US), (500 * US, 560 * US),
                                          (900 * US, 949 * US)])
        self.assertAlmostEqual(figures['valley'], 1.195, places=6)
        self.assertAlmostEqual(figures['cycle_us'], 400, places=3)
        self.assertEqual(figures['en_edges'], 1)

    def test_glitch_at_the_valley_merged(self):
        figures = self.standard(en_highs=[(5 * US, 100 * US), (500 * US, 500.01 * US), (500.02 * US, 560 * US),
                                          (900 * US, 949 * US)])
        self.assertAlmostEqual(figures['cycle_us'], 400, places=3)
        self.assertEqual(figures['en_edges'], 3)

    def test_short_on_phase_either_order(self):
        first = self.standard(gate_highs=[(20 * US, 20.5 * US), (501 * US, 509 * US)])
        second = self.standard(gate_highs=[(20 * US, 28 * US), (501 * US, 501.5 * US)])
        self.assertEqual(first['short_on'], 1)
        self.assertEqual(second['short_on'], 1)

    def test_pfet_closures_either_order(self):
        twice = [(28.1 * US, 28.2 * US), (28.3 * US, 28.5 * US)]
        first = self.standard(pfet_lows=twice + [(509.1 * US, 509.4 * US)])
        second = self.standard(pfet_lows=[(28.1 * US, 28.5 * US), (509.1 * US, 509.2 * US), (509.3 * US, 509.4 * US)])
        self.assertEqual(first['pfet_closures'], 2)
        self.assertEqual(second['pfet_closures'], 2)

    def test_chatter_counted(self):
        figures = self.standard(en_highs=[(5 * US, 100 * US), (100.5 * US, 101 * US), (500 * US, 560 * US),
                                          (900 * US, 949 * US)])
        self.assertEqual(figures['en_edges'], 3)

    def test_no_valley_fails(self):
        with self.assertRaises(measure.WaveError):
            self.standard(en_highs=[(5 * US, 100 * US)])

    def test_first_valley_only(self):
        waves = self.waves(gate_highs=[(20 * US, 28 * US)], pfet_lows=[(28.1 * US, 28.5 * US)],
                           en_highs=[(5 * US, 100 * US), (500 * US, 549 * US)], end=550 * US)
        figures = measure.regulation(waves)
        self.assertAlmostEqual(figures['valley'], 1.195, places=6)
        self.assertNotIn('efficiency', figures)

    def test_step_figures(self):
        waves = self.waves(gate_highs=[(20 * US, 28 * US)], pfet_lows=[(28.1 * US, 28.5 * US)],
                           en_highs=[(5 * US, 100 * US), (500 * US, 549 * US)], end=550 * US)
        figures = measure.step(waves)
        self.assertAlmostEqual(figures['valley_after'], 1.195, places=6)
        self.assertAlmostEqual(figures['vout_min'], 1.15, places=6)
        self.assertNotIn('valley', figures)

    def test_missing_signal_fails(self):
        waves = self.waves(gate_highs=[(20 * US, 28 * US)], pfet_lows=[], en_highs=[(5 * US, 100 * US), (500 * US, 560 * US)])
        del waves['v(xdut.pg)']
        with self.assertRaises(measure.WaveError):
            measure.regulation(waves)


class Limit(unittest.TestCase):
    def waves(self, peaks, tripped=None):
        # one pulse per peak: current ramps over the on phase and back to zero in the off phase;
        # ILIM rises 10 ns before the nfet opens in each pulse listed as tripped
        rises = [10 * US + 20 * US * index for index in range(len(peaks))]
        tripped = range(len(peaks)) if tripped is None else tripped
        end = rises[-1] + 10 * US
        current, lx = [(0, 0.0)], [(0, 0.1)]
        for rise, peak in zip(rises, peaks):
            opened = rise + 3 * US
            current += [(rise, 0.0), (opened, 0.9 * peak), (opened + 0.02 * US, peak), (rise + 5 * US, 0.0)]
            lx += [(rise, 0.1), (rise + EDGE, 0.0), (opened, 0.0), (opened + EDGE, 2.0),
                   (opened + 0.01 * US, 2.0), (opened + 0.01 * US + EDGE, 1.25), (rise + 5 * US, 1.25),
                   (rise + 5 * US + EDGE, 0.1)]
        current.append((end, 0.0))
        lx.append((end, 0.1))
        trips = [(rises[index] + 3 * US - 0.01 * US, rises[index] + 3 * US + 0.05 * US) for index in tripped]
        corner_times = [t for t, _ in current + lx] + [t for pair in trips for t in pair]
        grid = grid_of(1 * US, *rises, *[r + 3 * US for r in rises], *corner_times, end=end)
        return {
            'time': grid,
            'i(l1)': pwl(grid, current),
            'v(lx)': pwl(grid, lx),
            'v(vout)': [1.2] * len(grid),
            'v(vdd)': [1.8] * len(grid),
            'v(xdut.bias_ok)': pulse_train(grid, [(1 * US, end)]),
            'v(xdut.ng)': pulse_train(grid, [(r, r + 3 * US) for r in rises]),
            'v(xdut.ilim)': pulse_train(grid, trips),
        }

    def test_peak_either_order(self):
        for peaks in ([0.03, 0.04], [0.04, 0.03]):
            figures = measure.limit(self.waves(peaks))
            self.assertAlmostEqual(figures['ipeak'], 40, places=3)
            self.assertAlmostEqual(figures['ipeak_min'], 30, places=3)
            self.assertAlmostEqual(figures['i_at_open'], 36, delta=0.2)
            self.assertAlmostEqual(figures['t_on'], 3, places=3)
            self.assertAlmostEqual(figures['vlx_peak'], 2.0, places=6)
            self.assertAlmostEqual(figures['lx_high_ns'], 9.55, delta=0.05)
            self.assertEqual(figures['pulses'], 2)
            self.assertEqual(figures['trips'], 2)

    def test_lowest_trip_in_the_middle(self):
        figures = measure.limit(self.waves([0.04, 0.02, 0.035]))
        self.assertAlmostEqual(figures['ipeak'], 40, places=3)
        self.assertAlmostEqual(figures['ipeak_min'], 20, places=3)

    def test_pulse_not_ended_by_ilim_left_out(self):
        # the highest and the lowest peaks are on phases that ILIM did not end, in both orders
        for peaks in ([0.05, 0.03, 0.04, 0.01], [0.01, 0.04, 0.03, 0.05]):
            untripped = [peaks.index(0.05), peaks.index(0.01)]
            figures = measure.limit(self.waves(peaks, [i for i in range(4) if i not in untripped]))
            self.assertAlmostEqual(figures['ipeak'], 40, places=3)
            self.assertAlmostEqual(figures['ipeak_min'], 30, places=3)
            self.assertEqual(figures['pulses'], 4)
            self.assertEqual(figures['trips'], 2)

    def test_no_trip_fails(self):
        with self.assertRaises(measure.WaveError):
            measure.limit(self.waves([0.03, 0.04], []))

    def test_missing_ilim_fails(self):
        waves = self.waves([0.03, 0.04])
        del waves['v(xdut.ilim)']
        with self.assertRaises(measure.WaveError):
            measure.limit(waves)


class Hysteresis(unittest.TestCase):
    def waves(self, en_highs):
        grid = grid_of(5 * US, *[t for pair in en_highs for t in pair], end=120 * US)
        return {
            'time': grid,
            'v(vout)': pwl(grid, [(0, 1.19), (60 * US, 1.19), (90 * US, 1.22), (120 * US, 1.19)]),
            'v(vdd)': [1.8] * len(grid),
            'v(bias_ok)': pulse_train(grid, [(5 * US, 120 * US)]),
            'v(en)': pulse_train(grid, en_highs),
        }

    def test_thresholds(self):
        figures = measure.hysteresis(self.waves([(10 * US, 80 * US), (110 * US, 200 * US)]))
        # the ramp climbs 1 mV/us from 60 us and falls 1 mV/us from 90 us
        self.assertAlmostEqual(figures['v_high'], 1.21, delta=1e-5)
        self.assertAlmostEqual(figures['v_low'], 1.2, delta=1e-5)
        self.assertAlmostEqual(figures['hysteresis_mv'], 5, delta=0.01)
        self.assertEqual(figures['en_edges'], 2)

    def test_chatter_counted(self):
        figures = measure.hysteresis(self.waves([(10 * US, 80 * US), (80.5 * US, 81 * US), (110 * US, 200 * US)]))
        self.assertEqual(figures['en_edges'], 4)

    def test_no_return_fails(self):
        with self.assertRaises(measure.WaveError):
            measure.hysteresis(self.waves([(10 * US, 80 * US)]))


class Files(unittest.TestCase):
    def run_main(self, *arguments):
        return subprocess.run([sys.executable, os.path.join(HERE, '..', 'benches', 'measure.py')] + list(arguments),
                              capture_output=True, text=True)

    def test_garbled_file_fails(self):
        result = self.run_main('edges', os.path.join(HERE, 'cases', 'garbled_waves.txt'))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, '')

    def test_short_row_fails(self):
        result = self.run_main('edges', os.path.join(HERE, 'cases', 'short_row_waves.txt'))
        self.assertEqual(result.returncode, 1)

    def test_missing_file_fails(self):
        result = self.run_main('edges', os.path.join(HERE, 'cases', 'absent.txt'))
        self.assertEqual(result.returncode, 1)

    def test_edges_of_a_written_file(self):
        result = self.run_main('edges', os.path.join(HERE, 'cases', 'two_pulses_waves.txt'))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn('switching_edges = 2', result.stdout)
        self.assertIn('reverse_peak = 3', result.stdout)

    def test_suffix(self):
        result = self.run_main('edges', os.path.join(HERE, 'cases', 'two_pulses_waves.txt'), '_50mv')
        self.assertIn('switching_edges_50mv = 2', result.stdout)

    def test_usage_counts(self):
        result = self.run_main('usage', os.path.join(HERE, 'cases', 'usage.txt'))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn('iterations = 4200', result.stdout)
        self.assertIn('points = 2110', result.stdout)
        self.assertIn('analysis_s = 12.5', result.stdout)

    def test_usage_missing_counts_fails(self):
        result = self.run_main('usage', os.path.join(HERE, 'cases', 'garbled_waves.txt'))
        self.assertEqual(result.returncode, 1)


if __name__ == '__main__':
    unittest.main()
