import numpy as np

from measure.feedthrough import SETTLE as feedthrough_settle

VDD = 1.8
FIN = 19.0625e6
FIRST_EDGE = 12.5e-9
HALF_PERIOD = 25e-9
EDGE_TIME = 0.2e-9
COMMON = 0.4


def write_record(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    header = " " + " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="% .9e", delimiter="  ", header=header, comments="")
    return path


def grid(stop, breakpoints, seed=1, smallest=0.05e-9, largest=0.25e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    times = np.cumsum(np.concatenate(([0.0], steps)))
    times = times[times < stop]
    points = np.asarray(breakpoints, dtype=float)
    points = points[(points > 0) & (points < stop)]
    return np.unique(np.concatenate((times, points, [stop])))


def clock_edges(count):
    return FIRST_EDGE + HALF_PERIOD * np.arange(count)


def clock_points(edges, vdd=VDD):
    times, values = [0.0], [0.0]
    level = 0.0
    for edge in edges:
        times += [edge - EDGE_TIME / 2, edge + EDGE_TIME / 2]
        values += [level, vdd - level]
        level = vdd - level
    return np.array(times), np.array(values)


def held_points(changes, levels, ramp=EDGE_TIME, initial=0.0):
    times, values = [0.0], [initial]
    previous = initial
    for change, level in zip(changes, levels):
        times += [change, change + ramp]
        values += [previous, level]
        previous = level
    return np.array(times), np.array(values)


def step_points(when, low=0.0, high=VDD):
    return np.array([0.0, when - EDGE_TIME / 2, when + EDGE_TIME / 2]), np.array([low, low, high])


def differential(value):
    return COMMON + value / 2, COMMON - value / 2


def held_nodes(time, edges, delay, amplitude, phase, held_hd3, track_hd3):
    # pair A holds from each falling edge (odd index), pair B from each rising edge
    omega = 2 * np.pi * FIN
    last = np.searchsorted(edges, time, side="right") - 1
    tracking = amplitude * np.sin(omega * time + phase) + track_hd3 * np.sin(3 * (omega * time + phase))
    nodes = []
    for parity, hd3 in ((1, held_hd3[0]), (0, held_hd3[1])):
        holding = (last >= 0) & (last % 2 == parity)
        instants = edges[np.maximum(last, 0)]
        held = amplitude * np.sin(omega * (instants + delay) + phase) + hd3 * np.sin(3 * omega * instants + 1.1)
        nodes.append(np.where(holding, held, tracking))
    return nodes


def sfdr_record(path, delay=0.3e-9, gain=0.55, amplitude=0.3, hd2=1e-6, hd3=1e-6, image=1e-6, nyquist=0.0,
                ready_at=330e-9, edge_count=150, tracking=False, inverted=False, phase=0.7, vdd=VDD,
                held_hd3=(1e-6, 1e-6), track_hd3=0.0, swap_pairs=False, memory=(0.0, 0.0)):
    omega = 2 * np.pi * FIN
    edges = clock_edges(edge_count)
    stop = edges[-1] + 10e-9

    instants = edges + delay
    samples = (gain * amplitude * np.sin(omega * instants + phase)
               + hd2 * np.sin(2 * omega * edges + 0.4)
               + hd3 * np.sin(3 * omega * edges + 1.1)
               + image * (-1.0) ** np.arange(edge_count) * np.sin(omega * edges + 2.0)
               + nyquist * (-1.0) ** np.arange(edge_count))
    if inverted:
        samples = -samples

    # each output sample keeps a share of the one before, pair A's share after a falling edge (odd index)
    for index in range(1, edge_count):
        share = memory[0] if index % 2 else memory[1]
        samples[index] = (1 - share) * samples[index] + share * samples[index - 1]
    output_points = held_points(edges + 1e-9, samples)
    clock = clock_points(edges, vdd)
    ready = step_points(ready_at, high=vdd)
    time = grid(stop, np.concatenate((output_points[0], clock[0], ready[0])))

    source = amplitude * np.sin(omega * time + phase)
    if tracking:
        output = gain * source
    else:
        output = np.interp(time, *output_points)
    outp, outn = differential(output)
    srcp, srcn = differential(source)
    held_a, held_b = held_nodes(time, edges, delay, amplitude, phase, held_hd3, track_hd3)
    if swap_pairs:
        held_a, held_b = held_b, held_a
    hap, han = differential(held_a)
    hbp, hbn = differential(held_b)
    return write_record(path, time, {
        "v(outp)": outp, "v(outn)": outn, "v(srcp)": srcp, "v(srcn)": srcn,
        "v(clk)": np.interp(time, *clock), "v(ready)": np.interp(time, *ready),
        "v(xdut.hap)": hap, "v(xdut.han)": han, "v(xdut.hbp)": hbp, "v(xdut.hbn)": hbn,
    })


def feedthrough_record(path, feedthrough=10 ** (-52 / 20), output_feedthrough=10 ** (-55 / 20), gain=0.55,
                       amplitude=0.3, held_at_hold=0.25, drift=2e3, tracked=True, ready_at=330e-9,
                       edge_count=60, cycles=16.0, delay=0.3e-9, offset=2e-3, vdd=VDD):
    omega = 2 * np.pi * FIN
    edges = clock_edges(edge_count)
    hold = edges[-1]
    stop = hold + feedthrough_settle + cycles / FIN + 1e-9
    phase = np.arcsin(held_at_hold / amplitude) - omega * hold

    def source(instants):
        return amplitude * np.sin(omega * instants + phase)

    # each half period shows the sample taken at the edge that opened it
    samples = gain * source(edges + delay) + offset
    output_points = held_points(edges + 1e-9, samples)

    clock = clock_points(edges, vdd)
    ready = step_points(ready_at, high=vdd)
    time = grid(stop, np.concatenate((clock[0], ready[0], output_points[0], [hold])))
    driven = source(time)
    held = np.where(time < hold, driven, held_at_hold + feedthrough * (driven - held_at_hold)
                    + drift * (time - hold))
    if not tracked:
        held = feedthrough * driven
    output = np.interp(time, *output_points)
    late = time >= edges[-1] + 1e-9
    output[late] = (gain * (held_at_hold + output_feedthrough * (driven[late] - held_at_hold)) + offset
                    - drift * (time[late] - hold))
    hap, han = differential(held)
    outp, outn = differential(output)
    inp, inn = differential(driven)
    return write_record(path, time, {
        "v(xdut.hap)": hap, "v(xdut.han)": han, "v(outp)": outp, "v(outn)": outn, "v(inp)": inp, "v(inn)": inn,
        "v(clk)": np.interp(time, *clock), "v(ready)": np.interp(time, *ready),
    })


def power_record(path, ready_at=330e-9, vdd=VDD):
    period = 25e-9
    peaks = 400e-9 + period / 2 + period * np.arange(40)
    troughs = 400e-9 + period * np.arange(41)
    corners = np.sort(np.concatenate(([0.0, 399e-9], troughs, peaks, [1.401e-6, 1.5e-6])))
    supply = np.where(np.isin(corners, peaks), 0.8e-3, 0.6e-3)
    supply[corners < 400e-9] = 5e-3
    supply[corners > 1.4005e-6] = 4e-3

    # dense points near the peaks catch a mean that is not weighted by time
    dense = np.concatenate([peak + np.linspace(-1e-9, 1e-9, 201) for peak in peaks])
    sparse = np.arange(0.0, 1.5e-6, 0.5e-9)
    ready = step_points(ready_at, high=vdd)
    time = np.unique(np.concatenate((corners, dense, sparse, ready[0])))
    bias = np.where(time < 400e-9, 50e-6, 10e-6)
    pin = np.interp(time, corners, supply)
    columns = {"i(vddpin)": pin, "i(vibiaspin)": bias, "v(ready)": np.interp(time, *ready)}

    # the power bench's block branches, which add up to the VDD pin
    for block, share in (("core", 0.12), ("mux", 0.61), ("bias", 0.05), ("controller", 0.19), ("rest", 0.03)):
        columns[f"i(v{block}_supply)"] = share * pin
    return write_record(path, time, columns)


def sleep_record(path, stop=2e-6):
    time = grid(stop, [1.0e-6, 1.01e-6], largest=2e-9, smallest=0.5e-9)
    supply = np.interp(time, [0.0, 1.0e-6, 1.01e-6, stop], [100e-6, 100e-6, 1.5e-6, 1.5e-6])
    bias = np.interp(time, [0.0, 1.0e-6, 1.01e-6, stop], [10e-6, 10e-6, 0.2e-6, 0.2e-6])
    return write_record(path, time, {"i(vddpin)": supply, "i(vibiaspin)": bias})


def wake_record(path, enable_at, settle_at, ready_at, final=0.165, tail=5e-3, tail_time=50e-9,
                ringing=0.0, stop=1.5e-6, columns=None, vdd=VDD):
    edges = clock_edges(int((stop - FIRST_EDGE) / HALF_PERIOD) + 1)
    clock = clock_points(edges, vdd)
    enable = step_points(enable_at, high=vdd)
    ready = step_points(ready_at, high=vdd)
    ringing_points = held_points(edges + 1e-9, ringing * (-1.0) ** np.arange(edges.size))
    time = grid(stop, np.concatenate((clock[0], enable[0], ready[0], ringing_points[0],
                                      [settle_at, settle_at + EDGE_TIME])))

    output = np.where(time < settle_at, 0.0,
                      final + tail * np.exp(-np.maximum(time - settle_at - EDGE_TIME, 0) / tail_time))
    ramp = (time >= settle_at) & (time < settle_at + EDGE_TIME)
    output[ramp] *= (time[ramp] - settle_at) / EDGE_TIME
    output += np.interp(time, *ringing_points)
    outp, outn = differential(output)
    record = {
        "v(outp)": outp, "v(outn)": outn, "v(clk)": np.interp(time, *clock),
        "v(en)": np.interp(time, *enable), "v(ready)": np.interp(time, *ready),
    }
    if columns is not None:
        record = {name: record[name] for name in columns}
    return write_record(path, time, record)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def headroom_record(path, conditions, change_at=612.5e-9, stop=860e-9, ready_at=330e-9, polarities=(1, -1),
                    vdd=VDD, columns=None):
    # conditions[(pair, polarity)] = (tail V_SD, margin) of the P and N sides and the held common mode
    edges = clock_edges(int((stop - FIRST_EDGE) / HALF_PERIOD) + 1)
    clock = clock_points(edges, vdd)
    ready = step_points(ready_at, high=vdd)
    time = grid(stop, np.concatenate((clock[0], ready[0], [change_at, change_at + EDGE_TIME])))

    polarity = np.where(time < change_at, polarities[0], polarities[1])
    last = np.searchsorted(edges, time, side="right") - 1
    reading_b = (last >= 0) & (last % 2 == 0)
    srcp, srcn = differential(0.3 * polarity)
    record = {"v(vdd)": np.full_like(time, vdd), "v(srcp)": srcp, "v(srcn)": srcn,
              "v(clk)": np.interp(time, *clock), "v(ready)": np.interp(time, *ready)}

    vdsat = 0.15
    for pair, read in (("a", ~reading_b), ("b", reading_b)):
        for side, sign in (("p", 1), ("n", -1)):
            tail = np.full_like(time, 0.02)
            margin = np.full_like(time, -0.3)
            held = np.where(polarity > 0, srcp, srcn) if sign > 0 else np.where(polarity > 0, srcn, srcp)
            for state in (1, -1):
                if (pair, state) not in conditions:
                    continue
                tails, margins, common = conditions[(pair, state)]
                chosen = read & (polarity == state)
                tail[chosen] = tails[0 if sign > 0 else 1]
                margin[chosen] = margins[0 if sign > 0 else 1]
                held[chosen] = common + sign * state * 0.15
            source = vdd - tail
            record[f"v(xdut.h{pair}{side})"] = held
            record[f"v(xdut.xmux.s{pair}{side})"] = source
            record[f"v(xdut.xmux.d{pair}{side})"] = source - margin - vdsat
            record[f"vdsat_{pair}{side}"] = np.where(read, vdsat, 0.0)
    if columns is not None:
        record = {name: value for name, value in record.items() if name in columns}
    return write_record(path, time, record)


def image_record(path, gains=(0.6, 0.6), delays=(0.6e-9, 0.6e-9), offsets=(0.0, 0.0), hd3=0.0, tone=17.5e6,
                 amplitude=0.3, phase=0.4, edge_count=24, vdd=VDD):
    # pair A samples at the falling edges (odd index), pair B at the rising ones
    omega = 2 * np.pi * tone
    edges = clock_edges(edge_count)
    pair = np.arange(edge_count) % 2 == 0
    gain = np.where(pair, gains[1], gains[0])
    delay = np.where(pair, delays[1], delays[0])
    offset = np.where(pair, offsets[1], offsets[0])
    angle = omega * (edges + delay) + phase
    samples = gain * (amplitude * np.sin(angle) + hd3 * np.sin(3 * angle)) + offset

    output_points = held_points(edges + 1e-9, samples)
    clock = clock_points(edges, vdd)
    stop = edges[-1] + 10e-9
    time = grid(stop, np.concatenate((output_points[0], clock[0])))
    outp, outn = differential(np.interp(time, *output_points))
    srcp, srcn = differential(amplitude * np.sin(omega * time + phase))
    return write_record(path, time, {"v(outp)": outp, "v(outn)": outn, "v(srcp)": srcp, "v(srcn)": srcn,
                                     "v(clk)": np.interp(time, *clock)})


def edge_grid(edge_count, vdd=VDD):
    """Clock edges, the clock's points and a time grid that holds each edge and 1 ns after it."""
    edges = clock_edges(edge_count)
    clock = clock_points(edges, vdd)
    time = grid(edges[-1] + 10e-9, np.concatenate((clock[0], edges + 1e-9)))
    return edges, clock, time


def switch_record(path, gain=1.04, amplitude=0.3, hd3=1e-6, lift_a=0.09, lift_b=0.09, delay=0.4e-9,
                  swap_a=False, swap_b=False, edge_count=150, phase=0.3, vdd=VDD):
    omega = 2 * np.pi * FIN
    edges, clock, time = edge_grid(edge_count, vdd)
    source = amplitude * np.sin(omega * time + phase)

    # pair A samples on falling edges and holds while CLK is low, pair B the other way round
    level = np.interp(time, *clock)
    columns = {}
    for pair, first, lift, swap in (("a", 1, lift_a, swap_a), ("b", 0, lift_b, swap_b)):
        instants = edges[first::2] + delay
        samples = gain * amplitude * np.sin(omega * instants + phase) + hd3 * np.sin(3 * (omega * instants + phase))
        held = np.interp(time, *held_points(edges[first::2] + 1e-9, samples))
        low = level < vdd / 2
        holding = (low if pair == "a" else ~low) & (time > edges[first] + 1e-9)
        difference = np.where(holding, held, source)
        if swap:
            difference = -difference
        common = COMMON + np.where(holding, lift, 0.0)
        columns[f"v(h{pair}p)"] = common + difference / 2
        columns[f"v(h{pair}n)"] = common - difference / 2
    srcp, srcn = differential(source)
    return write_record(path, time, {
        "v(hap)": columns["v(hap)"], "v(han)": columns["v(han)"],
        "v(hbp)": columns["v(hbp)"], "v(hbn)": columns["v(hbn)"],
        "v(srcp)": srcp, "v(srcn)": srcn, "v(clk)": np.interp(time, *clock),
    })


def core_record(path, gains=(0.996, 0.996), delays=(0.45e-9, 0.45e-9), tone=17.5e6, amplitude=0.3, phase=0.4,
                edge_count=24, vdd=VDD):
    # each pair's held nodes step to a new sample 1 ns after its own edge and keep it to the next
    omega = 2 * np.pi * tone
    edges, clock, time = edge_grid(edge_count, vdd)
    columns = {}
    for pair, first, gain, delay in (("a", 1, gains[0], delays[0]), ("b", 0, gains[1], delays[1])):
        instants = edges[first::2]
        samples = gain * amplitude * np.sin(omega * (instants + delay) + phase)
        columns[f"v(h{pair}p)"], columns[f"v(h{pair}n)"] = differential(
            np.interp(time, *held_points(instants + 1e-9, samples)))
    columns["v(srcp)"], columns["v(srcn)"] = differential(amplitude * np.sin(omega * time + phase))
    columns["v(clk)"] = np.interp(time, *clock)
    return write_record(path, time, columns)


def held_record(path, cube=0.0, quadrature=0.0, gains=(0.99, 0.99), delays=(0.4e-9, 0.43e-9), offsets=(0.0, 0.0),
                amplitude=0.3, phase=0.3, edge_count=150, vdd=VDD):
    # switch bench's columns; each pair holds gain (x + cube x^3 + quadrature x^2 dx/dt / omega) + offset of
    # the input x at its own instant, pair A from the falling edges (odd index)
    omega = 2 * np.pi * FIN
    edges, clock, time = edge_grid(edge_count, vdd)
    source = amplitude * np.sin(omega * time + phase)
    level = np.interp(time, *clock)
    columns = {}
    for pair, first, gain, delay, offset in zip("ab", (1, 0), gains, delays, offsets):
        angle = omega * (edges[first::2] + delay) + phase
        x = amplitude * np.sin(angle)
        slope = amplitude * np.cos(angle)
        samples = gain * (x + cube * x ** 3 + quadrature * x ** 2 * slope) + offset
        held = np.interp(time, *held_points(edges[first::2] + 1e-9, samples))
        low = level < vdd / 2
        holding = (low if pair == "a" else ~low) & (time > edges[first] + 1e-9)
        difference = np.where(holding, held, source)
        columns[f"v(h{pair}p)"] = COMMON + 0.09 + difference / 2
        columns[f"v(h{pair}n)"] = COMMON + 0.09 - difference / 2
    srcp, srcn = differential(source)
    return write_record(path, time, {**columns, "v(srcp)": srcp, "v(srcn)": srcn, "v(clk)": level})
