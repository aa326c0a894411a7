"""python3 benches/measure.py regulation|step|limit|edges|hysteresis|usage [FILE [SUFFIX]]

FILE is taken in $SIGNOFF_DIR, or in the current folder, and defaults to waves.txt (usage.txt
for usage). SUFFIX is appended to every figure's name.
"""

import math
import os
import sys

COUT = 4.7e-6
SHORT_ON = 1e-6
CHATTER_WINDOW = 2e-6
LX_MARGIN = 0.5


class WaveError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError('cannot read %s: %s' % (path, error.strerror))
    if len(lines) < 3:
        raise WaveError('%s holds fewer than two points' % path)
    names = lines[0].split()
    if not names or names[0] != 'time':
        raise WaveError('%s has no header line starting with time' % path)
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError('%s line %d has %d fields, not %d' % (path, number, len(fields), len(names)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError('%s line %d is not numeric' % (path, number))
        if not all(math.isfinite(value) for value in values):
            raise WaveError('%s line %d is not finite' % (path, number))
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns['time']
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError('%s has time running backwards' % path)
    return columns


def column(waves, name):
    if name not in waves:
        raise WaveError('the waveforms lack %s' % name)
    return waves[name]


def crossings(time, values, direction):
    """Times where values cross zero, rising for direction 1 and falling for -1."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if direction > 0 and before < 0 <= after or direction < 0 and before >= 0 > after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def logic(waves, name, supply='v(vdd)'):
    """A logic signal referred to half its supply, so zero crossings are its edges."""
    signal = column(waves, name)
    rail = column(waves, supply)
    return [value - 0.5 * top for value, top in zip(signal, rail)]


def value_at(time, values, when):
    if when <= time[0]:
        return values[0]
    if when >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def integral(time, values, start, end):
    """Trapezoidal integral of values over [start, end]."""
    if end < start:
        raise WaveError('integral from %g to %g runs backwards' % (start, end))
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def extreme(time, values, start, end, pick):
    inside = [v for t, v in zip(time, values) if start <= t <= end]
    inside += [value_at(time, values, start), value_at(time, values, end)]
    return pick(inside)


def high_intervals(time, values):
    """Intervals where values are above zero; one still open at the end is left out."""
    rises = crossings(time, values, 1)
    falls = crossings(time, values, -1)
    intervals = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            intervals.append((rise, later[0]))
    return intervals


def transitions(time, values):
    """Rising and falling transitions of a logic signal, with edges closer than the chatter
    window merged into one, timed at its first edge; a cluster that ends where it began is dropped."""
    found = sorted([(t, 1) for t in crossings(time, values, 1)] + [(t, -1) for t in crossings(time, values, -1)])
    rising, falling = [], []
    index = 0
    while index < len(found):
        last = index
        while last + 1 < len(found) and found[last + 1][0] - found[last][0] < CHATTER_WINDOW:
            last += 1
        if (last - index) % 2 == 0:
            (rising if found[index][1] > 0 else falling).append(found[index][0])
        index = last + 1
    return rising, falling


def first_after(times, start, what):
    later = [t for t in times if t > start]
    if not later:
        raise WaveError('no %s after %.3f us' % (what, start * 1e6))
    return later[0]


def most_within(times, window):
    most = 0
    for index, start in enumerate(times):
        most = max(most, sum(1 for t in times[index:] if t - start <= window))
    return most


def regulation(waves):
    time = column(waves, 'time')
    vout = column(waves, 'v(vout)')
    enable = logic(waves, 'v(xdut.en)')
    bias_ok = logic(waves, 'v(xdut.bias_ok)')
    gate = logic(waves, 'v(xdut.ng)')
    pfet_gate = [v - 0.5 * top for v, top in zip(column(waves, 'v(xdut.pg)'), vout)]

    # first burst, then the valleys that follow it
    t_bias = first_after(crossings(time, bias_ok, 1), time[0], 'rise of BIAS_OK')
    t_first = first_after(crossings(time, gate, 1), t_bias, 'on phase')
    rising, falling = transitions(time, enable)
    t_full = first_after(falling, t_first, 'fall of EN ending the first burst')
    en_rises = [t for t in rising if t > t_full]
    if not en_rises:
        raise WaveError('the output never fell back to its valley after the first burst')
    window = [(v, t) for t, v in zip(time, vout) if t >= t_full]
    valley, t_valley = min(window)
    if time[-1] - t_valley < SHORT_ON:
        raise WaveError('the run ends before the output turns up from its valley')
    figures = {'valley': valley}

    # efficiency over the whole cycle from one valley to the next
    if len(en_rises) >= 2:
        start, end = en_rises[0], en_rises[-1]
        v_esr = column(waves, 'v(vesr)')
        load = [v * i for v, i in zip(vout, column(waves, 'i(vload)'))]
        source = [-v * i for v, i in zip(column(waves, 'v(vin)'), column(waves, 'i(vgen)'))]
        rail = [-v * i for v, i in zip(column(waves, 'v(vdd)'), column(waves, 'i(vrail)'))]
        plate = [v - e for v, e in zip(vout, v_esr)]
        e_cap = 0.5 * COUT * (value_at(time, plate, end) ** 2 - value_at(time, plate, start) ** 2)
        e_in = integral(time, source, start, end) + integral(time, rail, start, end)
        if e_in <= 0:
            raise WaveError('no input energy over the regulation cycle')
        figures['efficiency'] = 100 * (integral(time, load, start, end) + e_cap) / e_in
        figures['cycle_us'] = 1e6 * (end - start)
        figures['rail_share'] = 100 * integral(time, rail, start, end) / e_in

    # pulse checks from the end of the first burst on
    on_phases = [(a, b) for a, b in high_intervals(time, gate) if a >= t_first]
    figures['short_on'] = sum(1 for a, b in on_phases if b - a < SHORT_ON)
    figures['pfet_closures'] = pfet_closures(time, gate, pfet_gate, t_first)
    figures['en_edges'] = most_within(sorted(t for t in crossings(time, enable, 1) + crossings(time, enable, -1)
                                             if t > t_first), CHATTER_WINDOW)
    figures['pulses'] = len(on_phases)
    figures['edge_step_ns'] = 1e9 * edge_step(time, gate, t_first)
    return figures


def edge_step(time, values, start):
    """Longest solver step that spans an edge of values after start."""
    longest = 0.0
    for index in range(1, len(time)):
        if time[index] > start and (values[index - 1] < 0) != (values[index] < 0):
            longest = max(longest, time[index] - time[index - 1])
    return longest


def step(waves):
    """The load step: lowest output over the whole run, and the valley under the new load."""
    figures = regulation(waves)
    figures['valley_after'] = figures.pop('valley')
    figures['vout_min'] = min(column(waves, 'v(vout)'))
    return figures


def pfet_closures(time, gate, pfet_gate, start):
    """Most pfet closures (PG falling) within one off phase, NG fall to the next NG rise."""
    closures = [t for t in crossings(time, pfet_gate, -1) if t > start]
    opens = [t for t in crossings(time, gate, -1) if t > start]
    closes = crossings(time, gate, 1)
    most = 0
    for opened in opens:
        ends = [t for t in closes if t > opened]
        end = ends[0] if ends else time[-1]
        most = max(most, sum(1 for t in closures if opened < t <= end))
    return most


def limit(waves):
    """Pulses after BIAS_OK, each from one NG rise to the next. ipeak and ipeak_min are the highest
    and the lowest inductor peak of the pulses whose on phase ILIM ended; lx_high_ns is the longest
    time with LX above VOUT + 0.5 V in any pulse."""
    time = column(waves, 'time')
    current = column(waves, 'i(l1)')
    lx = column(waves, 'v(lx)')
    vout = column(waves, 'v(vout)')
    gate = logic(waves, 'v(xdut.ng)')
    trips = crossings(time, logic(waves, 'v(xdut.ilim)'), 1)
    t_bias = first_after(crossings(time, logic(waves, 'v(xdut.bias_ok)'), 1), time[0], 'rise of BIAS_OK')
    rises = [t for t in crossings(time, gate, 1) if t > t_bias]
    falls = crossings(time, gate, -1)
    above = [v - o - LX_MARGIN for v, o in zip(lx, vout)]

    # each pulse runs from one NG rise to the next
    pulses = []
    for index, rise in enumerate(rises):
        opened = [t for t in falls if t > rise]
        if not opened:
            break
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        if opened[0] >= end:
            break
        high = sum(b - a for a, b in high_intervals_within(time, above, rise, end))
        pulses.append({
            'peak': extreme(time, current, rise, end, max),
            'at_open': value_at(time, current, opened[0]),
            't_on': opened[0] - rise,
            'lx_high': high,
            # ended by the current limit: ILIM rose within the on phase
            'tripped': any(rise < t <= opened[0] for t in trips),
        })
    if not pulses:
        raise WaveError('no complete on phase after BIAS_OK')
    tripped = [pulse for pulse in pulses if pulse['tripped']]
    if not tripped:
        raise WaveError('no on phase after BIAS_OK was ended by ILIM')
    worst = max(tripped, key=lambda pulse: pulse['peak'])
    return {
        'ipeak': 1e3 * worst['peak'],
        'ipeak_min': 1e3 * min(pulse['peak'] for pulse in tripped),
        'trips': len(tripped),
        'i_at_open': 1e3 * worst['at_open'],
        't_on': 1e6 * worst['t_on'],
        'vlx_peak': extreme(time, lx, t_bias, time[-1], max),
        'lx_high_ns': 1e9 * max(pulse['lx_high'] for pulse in pulses),
        'pulses': len(pulses),
    }


def high_intervals_within(time, values, start, end):
    intervals = []
    rising = [t for t in crossings(time, values, 1) if start <= t <= end]
    falling = [t for t in crossings(time, values, -1) if start <= t <= end]
    if value_at(time, values, start) > 0:
        rising.insert(0, start)
    for rise in rising:
        later = [t for t in falling if t > rise]
        intervals.append((rise, later[0] if later else end))
    return intervals


def edge_count(waves):
    time = column(waves, 'time')
    gate = logic(waves, 'v(xdut.ng)')
    figures = {'switching_edges': len(crossings(time, gate, 1))}
    if 'i(l1)' in waves:
        figures['reverse_peak'] = max(0.0, -1e3 * min(column(waves, 'i(l1)')))
        figures['forward_peak'] = max(0.0, 1e3 * max(column(waves, 'i(l1)')))
    return figures


def hysteresis(waves):
    """Output levels at which EN falls and rises on a slow ramp of the output, and EN edges."""
    time = column(waves, 'time')
    vout = column(waves, 'v(vout)')
    enable = logic(waves, 'v(en)')
    settled = first_after(crossings(time, logic(waves, 'v(bias_ok)'), 1), time[0], 'rise of BIAS_OK')
    falls = [t for t in crossings(time, enable, -1) if t > settled]
    rises = [t for t in crossings(time, enable, 1) if t > settled]
    if not falls or not rises:
        raise WaveError('EN did not fall and rise again on the ramp')
    high = value_at(time, vout, falls[0])
    low = value_at(time, vout, first_after(rises, falls[0], 'rise of EN after its fall'))
    return {
        'v_high': high,
        'v_low': low,
        'hysteresis_mv': 1e3 * (high - low) / 2,
        'en_edges': sum(1 for t in falls + rises if t >= falls[0]),
    }


def usage(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError('cannot read %s: %s' % (path, error.strerror))
    found = {}
    for line in text.splitlines():
        name, equals, number = line.partition('=')
        if equals:
            found[name.strip()] = number.strip()
    try:
        iterations = int(found['Transient iterations'])
        points = int(found['Transient timepoints'])
        seconds = float(found['Transient analysis time'])
    except (KeyError, ValueError):
        raise WaveError('%s lacks the transient iteration and point counts or the analysis time' % path)
    return {'iterations': iterations, 'points': points, 'analysis_s': seconds}


KINDS = {'regulation': regulation, 'step': step, 'limit': limit, 'edges': edge_count, 'hysteresis': hysteresis}


def main(arguments):
    if not 1 <= len(arguments) <= 3 or arguments[0] not in list(KINDS) + ['usage']:
        print('usage: measure.py %s|usage [FILE [SUFFIX]]' % '|'.join(KINDS), file=sys.stderr)
        return 2
    kind = arguments[0]
    folder = os.environ.get('SIGNOFF_DIR', '.')
    name = arguments[1] if len(arguments) > 1 else 'usage.txt' if kind == 'usage' else 'waves.txt'
    suffix = arguments[2] if len(arguments) > 2 else ''
    path = os.path.join(folder, name)
    try:
        figures = usage(path) if kind == 'usage' else KINDS[kind](read(path))
    except WaveError as error:
        print('measure: %s' % error, file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print('%s%s = %.6g' % (figure, suffix, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
