"""python3 benches/model.py, as the command of the model bench

Runs the block decks for the model's parameters and the transistor efficiency run at the corner of
$SIGNOFF_HEADER, then the Verilator testbench of the model with those parameters, and prints
efficiency_gap with both efficiencies.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import measure  # noqa: E402

BLOCKS = {
    'model_timer': ['t_on', 't_off', 'q_timer'],
    'switches': ['nfet_ron', 'pfet_ron'],
    'model_driver': ['q_gate_vdd', 'q_gate_vout', 'pg_delay', 'ng_delay'],
    'model_limit': ['trip_slow', 'trip_fast', 'clc_on_ua'],
    'model_zcd': ['zc_40', 'zc_80', 'lxhi_delay', 'arm_ua'],
    'model_fbc': ['v_high', 'v_low', 'fbc_delay'],
    'model_idle': ['rail_ua', 'out_ua'],
}
TRANSISTOR = 'efficiency_100mv'
MODEL_FILES = ['model/calb_model.sv', 'model/calb_model_tb.sv']

# ramps of the block decks, in SI units
LIMIT_SLOW = 2e3
LIMIT_FAST = 10e3
ZC_SLOW = 40e3
ZC_FAST = 80e3

BLOCK_SECONDS = 600
TRANSISTOR_SECONDS = 2400


class BenchError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a simulator's output; a name printed without a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$', line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise BenchError('%s is printed as %r, not a number' % (name, number))
        if not math.isfinite(value):
            raise BenchError('%s is not finite' % name)
        found[name] = value
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError('%s printed no %s' % (source, ', '.join(missing)))
    return {name: found[name] for name in names}


def expand(path):
    """Lines of a deck with its .include files of the project written in place."""
    lines = []
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError('cannot read %s: %s' % (path, error.strerror))
    for line in text.splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            lines += expand(os.path.join(ROOT, match.group(1)))
        else:
            lines.append(line)
    return lines


def deck(bench, header, netlist):
    lines = expand(os.path.join(ROOT, 'benches', bench + '.sp'))
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != '.end']
    with open(header) as handle:
        corner = handle.read()
    return '\n'.join([title, corner, '.include %s' % netlist] + body + ['.end', ''])


def spiceinit(folder):
    """Text of signoff's start-up file for ngspice, which also loads the compiled step guard; fails when it is missing."""
    try:
        with open(os.path.join(folder, '.spiceinit')) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError('no start-up file from signoff in %s: %s' % (folder, error.strerror))


def start(bench, header, netlist, folder, init_folder):
    """Writes a deck and starts ngspice on it in its own folder, with signoff's start-up file."""
    work = os.path.join(folder, bench)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, 'run.sp'), 'w') as handle:
        handle.write(deck(bench, header, netlist))
    log = open(os.path.join(work, 'run.log'), 'w')
    # no .spiceinit in the work folder, so ngspice reads the one in SPICE_USERINIT_DIR
    process = subprocess.Popen(['ngspice', '-b', 'run.sp'], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(init_folder)))
    return process, work, log


def finish(run, seconds, bench):
    process, work, log = run
    try:
        code = process.wait(timeout=seconds)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError('%s ran past %d s' % (bench, seconds))
    finally:
        log.close()
    with open(os.path.join(work, 'run.log')) as handle:
        text = handle.read()
    if code != 0:
        raise BenchError('ngspice exited %d on %s, see %s/run.log' % (code, bench, work))
    for line in text.splitlines():
        if re.match(r'^\s*(error|.*fatal)', line, re.IGNORECASE):
            raise BenchError('%s: %s' % (bench, line.strip()))
    return text, work


def two_ramps(early_slow, early_fast, slope_slow, slope_fast):
    """Level and delay of a comparator from its crossing times on two ramps toward its input's zero,
    each time taken from the zero crossing (negative is early): t = -level/slope + delay."""
    level = (early_fast - early_slow) / (1 / slope_slow - 1 / slope_fast)
    return level, early_fast + level / slope_fast


def limit_trip(current_slow, current_fast, slope_slow, slope_fast):
    """Static trip and delay of the current limit from the currents at ILIM on two rising ramps."""
    delay = (current_fast - current_slow) / (slope_fast - slope_slow)
    return current_slow - slope_slow * delay, delay


def parameters(blocks, vdd):
    """The model's parameters, in SI units, from the block figures."""
    timer, switches, driver = blocks['model_timer'], blocks['switches'], blocks['model_driver']
    limit, zcd, fbc, idle = blocks['model_limit'], blocks['model_zcd'], blocks['model_fbc'], blocks['model_idle']
    trip, trip_delay = limit_trip(1e-3 * limit['trip_slow'], 1e-3 * limit['trip_fast'], LIMIT_SLOW, LIMIT_FAST)
    zc_level, zc_delay = two_ramps(1e-9 * zcd['zc_40'], 1e-9 * zcd['zc_80'], ZC_SLOW, ZC_FAST)
    values = {
        't_on': 1e-6 * timer['t_on'],
        't_off': 1e-9 * timer['t_off'],
        'r_nfet': switches['nfet_ron'],
        'r_pfet': switches['pfet_ron'],
        'i_limit': trip,
        't_limit': trip_delay + 1e-9 * driver['ng_delay'],
        'v_zc': zc_level,
        't_zc': zc_delay + 1e-9 * driver['pg_delay'],
        't_close': 1e-9 * (zcd['lxhi_delay'] + driver['pg_delay']),
        'fb_low': fbc['v_low'] / 2,
        'fb_high': fbc['v_high'] / 2,
        't_fb': 1e-6 * fbc['fbc_delay'],
        'i_idle': 1e-6 * idle['rail_ua'],
        'i_quiescent': 1e-6 * idle['out_ua'],
        'q_rail': 1e-12 * (timer['q_timer'] + driver['q_gate_vdd']),
        'i_clc': 1e-6 * limit['clc_on_ua'],
        'q_out': 1e-12 * driver['q_gate_vout'],
        'i_arm': 1e-6 * zcd['arm_ua'],
        'vdd': vdd,
    }
    for name in ('t_on', 't_off', 'r_nfet', 'r_pfet', 'i_limit', 'fb_low', 'fb_high', 'i_idle', 'vdd'):
        if values[name] <= 0:
            raise BenchError('parameter %s reads %g, not positive' % (name, values[name]))
    if values['fb_high'] <= values['fb_low']:
        raise BenchError('feedback thresholds out of order: %g V below %g V' % (values['fb_high'], values['fb_low']))
    return values


def model(values, folder):
    """Builds and runs the Verilator testbench; returns its output."""
    work = os.path.join(folder, 'verilator')
    os.makedirs(work, exist_ok=True)
    build = ['verilator', '--binary', '--timing', '-Wall', '-Wno-DECLFILENAME', '-Wno-ZERODLY',
             '-Wno-PINCONNECTEMPTY', '--top-module', 'calb_model_tb', '--Mdir', work, '-o', 'calb_model_tb']
    result = subprocess.run(build + [os.path.join(ROOT, name) for name in MODEL_FILES],
                            capture_output=True, text=True)
    with open(os.path.join(work, 'build.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError('Verilator build failed, see %s/build.log' % work)
    arguments = ['+%s=%.9g' % item for item in values.items()]
    result = subprocess.run([os.path.join(work, 'calb_model_tb')] + arguments, capture_output=True, text=True)
    with open(os.path.join(work, 'run.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    return checked(result.returncode, result.stdout, result.stderr)


def checked(returncode, stdout, stderr=''):
    """The testbench's output once it has counted its failed checks; a crash is an error."""
    counts = re.findall(r'^model_failures = (\d+)\s*$', stdout, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError('the model testbench ended without its count of failed checks:\n%s' % (stdout + stderr))
    if (int(counts[0]) > 0) != (returncode != 0):
        raise BenchError('the model testbench exited with %d after %s failed checks' % (returncode, counts[0]))
    return stdout


def transistor_efficiency(text, work):
    try:
        return measure.regulation(measure.read(os.path.join(work, 'waves.txt')))['efficiency']
    except measure.WaveError as error:
        raise BenchError('%s: %s' % (TRANSISTOR, error))
    except KeyError:
        raise BenchError('%s ended before a whole regulation cycle' % TRANSISTOR)


def main():
    try:
        header, netlist, folder, init_folder = (os.environ[name] for name in
                                                ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR', 'SPICE_USERINIT_DIR'))
        vdd = float(os.environ['SIGNOFF_VDD'])
    except (KeyError, ValueError):
        print('model: run it as a signoff command bench', file=sys.stderr)
        return 2

    converter = None
    try:
        spiceinit(init_folder)

        # the long transistor run beside the block decks, one at a time
        converter = start(TRANSISTOR, header, netlist, folder, init_folder)
        blocks = {}
        for bench, names in BLOCKS.items():
            text, _ = finish(start(bench, header, netlist, folder, init_folder), BLOCK_SECONDS, bench)
            blocks[bench] = require(figures(text), names, bench)

        values = parameters(blocks, vdd)
        output = model(values, folder)
        model_figures = require(figures(output), ['model_efficiency', 'model_valley', 'model_reverse_ma', 'model_failures'],
                                'the model testbench')

        text, work = finish(converter, TRANSISTOR_SECONDS, TRANSISTOR)
        converter = None
        transistor = transistor_efficiency(text, work)
    except BenchError as error:
        print('model: %s' % error, file=sys.stderr)
        return 1
    finally:
        if converter is not None and converter[0].poll() is None:
            converter[0].kill()
            converter[0].wait()

    # the testbench's table, then every figure once
    for line in output.splitlines():
        if not re.match(r'^\s*[A-Za-z_]\w*\s*=', line) and not line.startswith('- '):
            print(line)

    for name, value in values.items():
        print('%s = %.6g' % (name, value))
    print('model_efficiency = %.4f' % model_figures['model_efficiency'])
    print('model_valley = %.5f' % model_figures['model_valley'])
    print('model_reverse_ma = %.4f' % model_figures['model_reverse_ma'])
    print('model_failures = %d' % model_figures['model_failures'])
    print('transistor_efficiency = %.4f' % transistor)
    print('efficiency_gap = %.4f' % abs(model_figures['model_efficiency'] - transistor))
    return 0


if __name__ == '__main__':
    sys.exit(main())
