import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))

import model  # noqa: E402


def case(name):
    with open(os.path.join(HERE, 'cases', name)) as handle:
        return handle.read()


BLOCKS = {
    'model_timer': {'t_on': 7.85, 't_off': 140.0, 'q_timer': 15.0},
    'switches': {'nfet_ron': 0.3, 'pfet_ron': 1.34},
    'model_driver': {'q_gate_vdd': 9.0, 'q_gate_vout': 16.0, 'pg_delay': 1.2, 'ng_delay': 0.8},
    'model_limit': {'trip_slow': 39.1, 'trip_fast': 39.5, 'clc_on_ua': 4.0},
    'model_zcd': {'zc_40': -80.0, 'zc_80': -30.0, 'lxhi_delay': 1.0, 'arm_ua': 6.7},
    'model_fbc': {'v_high': 1.206, 'v_low': 1.1995, 'fbc_delay': 0.5},
    'model_idle': {'rail_ua': 1.56, 'out_ua': 0.34},
}


class Figures(unittest.TestCase):
    def test_echoed_and_measured_lines(self):
        found = model.figures(case('model_timer_log.txt'))
        self.assertEqual(found['t_on'], 7.84785)
        self.assertEqual(found['start'], 1.6196e-05)
        self.assertNotIn('q_run', found)
        self.assertEqual(model.require(found, ['t_on', 't_off'], 'timer'), {'t_on': 7.84785, 't_off': 139.25})

    def test_empty_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.figures(case('model_timer_garbled_log.txt'))

    def test_not_finite_fails(self):
        with self.assertRaises(model.BenchError):
            model.figures('t_on = nan\n')

    def test_missing_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.require(model.figures('t_on = 7.8\n'), ['t_on', 't_off'], 'timer')


class Ramps(unittest.TestCase):
    def test_comparator_offset_and_delay(self):
        # 4 mV early and 20 ns late: -100 + 20 ns on 40 mV/us, -50 + 20 ns on 80 mV/us
        level, delay = model.two_ramps(-80e-9, -30e-9, 40e3, 80e3)
        self.assertAlmostEqual(level, 4e-3, delta=1e-9)
        self.assertAlmostEqual(delay, 20e-9, delta=1e-13)

    def test_late_comparator(self):
        level, delay = model.two_ramps(120e-9, 70e-9, 40e3, 80e3)
        self.assertAlmostEqual(level, -4e-3, delta=1e-9)
        self.assertAlmostEqual(delay, 20e-9, delta=1e-13)

    def test_current_limit(self):
        # 39 mA and 50 ns: 0.1 mA over on 2 mA/us, 0.5 mA on 10 mA/us
        trip, delay = model.limit_trip(39.1e-3, 39.5e-3, 2e3, 10e3)
        self.assertAlmostEqual(trip, 39e-3, delta=1e-9)
        self.assertAlmostEqual(delay, 50e-9, delta=1e-13)


class Parameters(unittest.TestCase):
    def test_units(self):
        values = model.parameters(BLOCKS, 1.8)
        self.assertAlmostEqual(values['t_on'], 7.85e-6, delta=1e-12)
        self.assertAlmostEqual(values['t_off'], 140e-9, delta=1e-15)
        self.assertAlmostEqual(values['i_limit'], 39e-3, delta=1e-9)
        self.assertAlmostEqual(values['t_limit'], 50.8e-9, delta=1e-13)
        self.assertAlmostEqual(values['v_zc'], 4e-3, delta=1e-9)
        self.assertAlmostEqual(values['t_zc'], 21.2e-9, delta=1e-13)
        self.assertAlmostEqual(values['t_close'], 2.2e-9, delta=1e-13)
        self.assertAlmostEqual(values['fb_low'], 0.59975, delta=1e-9)
        self.assertAlmostEqual(values['fb_high'], 0.603, delta=1e-9)
        self.assertAlmostEqual(values['t_fb'], 0.5e-6, delta=1e-12)
        self.assertAlmostEqual(values['q_rail'], 24e-12, delta=1e-18)
        self.assertAlmostEqual(values['q_out'], 16e-12, delta=1e-18)
        self.assertAlmostEqual(values['i_idle'], 1.56e-6, delta=1e-12)
        self.assertTrue(all(math.isfinite(value) for value in values.values()))

    def test_thresholds_out_of_order_fail(self):
        blocks = dict(BLOCKS, model_fbc={'v_high': 1.1995, 'v_low': 1.206, 'fbc_delay': 0.5})
        with self.assertRaises(model.BenchError):
            model.parameters(blocks, 1.8)

    def test_negative_on_time_fails(self):
        blocks = dict(BLOCKS, model_timer={'t_on': -7.85, 't_off': 140.0, 'q_timer': 15.0})
        with self.assertRaises(model.BenchError):
            model.parameters(blocks, 1.8)


class Decks(unittest.TestCase):
    def test_includes_written_in_place(self):
        lines = model.expand(os.path.join(HERE, '..', 'benches', 'model_fbc.sp'))
        self.assertFalse(any(line.lower().startswith('.include') for line in lines))
        self.assertIn('vrail rail 0 pwl(0 0 10u {vdd})', lines)

    def test_start_up_file_taken_from_signoff(self):
        self.assertIn('set ngbehavior=hsa', model.spiceinit(os.path.join(HERE, 'cases', 'spiceinit')))

    def test_missing_start_up_file_fails(self):
        with self.assertRaises(model.BenchError):
            model.spiceinit(os.path.join(HERE, 'cases', 'no_such_folder'))

    def test_missing_deck_fails(self):
        with self.assertRaises(model.BenchError):
            model.expand(os.path.join(HERE, 'cases', 'no_such_deck.sp'))


class Verdict(unittest.TestCase):
    PASSED = 'model_reverse_ma = 0.0000\nmodel_efficiency = 73.0705\nmodel_failures = 0\nmodel checks passed\n'
    FAILED = ('start-up at 50 mV: no regulation within 0.5 s\n'
              'model_reverse_ma = 9.3732\nmodel_efficiency = 71.9858\nmodel_failures = 1\n')

    def test_passed_run(self):
        self.assertEqual(model.figures(model.checked(0, self.PASSED))['model_failures'], 0)

    def test_failed_checks_are_figures(self):
        found = model.figures(model.checked(1, self.FAILED))
        self.assertEqual(found['model_failures'], 1)
        self.assertEqual(found['model_reverse_ma'], 9.3732)

    def test_crash_without_count_fails(self):
        with self.assertRaises(model.BenchError):
            model.checked(1, 'model_efficiency = 73.0705\n', 'Segmentation fault')

    def test_exit_code_against_count_fails(self):
        with self.assertRaises(model.BenchError):
            model.checked(0, self.FAILED)
        with self.assertRaises(model.BenchError):
            model.checked(1, self.PASSED)

    def test_two_counts_fail(self):
        with self.assertRaises(model.BenchError):
            model.checked(0, self.PASSED + self.PASSED)


if __name__ == '__main__':
    unittest.main()
