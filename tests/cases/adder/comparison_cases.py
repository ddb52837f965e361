import os
import sys

VDD = 1.2
PERIOD = 10e-9
EDGE = 50e-12
PHASES = 3
STOP = 31e-9

# operands A, B and carry in of a one-bit adder in each phase, changing 1 ns after CLK falls
OPERANDS = [(0, 0, 0), (1, 0, 0), (1, 0, 1)]

# the slice's delay from CLK's rise to the rising rail of each output in each phase, in ps
SLICE_DELAYS = {"s0": [350, 300, 500], "c1": [200, 400, 250]}

# the static adder's delay from the operands' crossing to each output that changes, in ps
STATIC_DELAYS = {"s0": [None, 100, 200], "c1": [None, None, 150]}

# a clock supply pulse of 1e-11 C at every rise of CLK, which is 12 fJ per period at 1.2 V
CLOCK_PULSE = (1e-4, 0.1e-9)
SLICE_CURRENT = 1e-6


def ramp(points, time, start, end):
    points.append((time, start))
    points.append((time + EDGE, end))


def clock(first_rise=PERIOD / 2):
    points = [(0.0, 0.0)]
    for phase in range(PHASES):
        ramp(points, phase * PERIOD + PERIOD / 2 if phase else first_rise, 0.0, VDD)
        ramp(points, (phase + 1) * PERIOD, VDD, 0.0)
    return points


# a static level for each phase, changing 1 ns after the CLK fall before it
def level(values):
    points = [(0.0, values[0] * VDD)]
    for phase in range(1, PHASES):
        if values[phase] != values[phase - 1]:
            ramp(points, phase * PERIOD + 1e-9, values[phase - 1] * VDD, values[phase] * VDD)
    return points


# a rail that rises the given ps after CLK in each phase where it ends high, and falls with CLK
def precharged(delays, high):
    points = [(0.0, 0.0)]
    for phase in range(PHASES):
        if high[phase] and delays[phase] is not None:
            ramp(points, phase * PERIOD + PERIOD / 2 + EDGE / 2 + delays[phase] * 1e-12 - EDGE / 2, 0.0, VDD)
            ramp(points, (phase + 1) * PERIOD, VDD, 0.0)
    return points


# a static output that moves the given ps after its operands cross half VDD
def static_output(values, delays):
    points = [(0.0, values[0] * VDD)]
    for phase in range(1, PHASES):
        if values[phase] != values[phase - 1]:
            if delays[phase] is not None:
                crossing = phase * PERIOD + 1e-9 + EDGE / 2 + delays[phase] * 1e-12
                ramp(points, crossing - EDGE / 2, values[phase - 1] * VDD, values[phase] * VDD)
            else:
                ramp(points, phase * PERIOD + 3e-9, values[phase - 1] * VDD, values[phase] * VDD)
    return points


def clock_current():
    current, width = CLOCK_PULSE
    points = [(0.0, 0.0)]
    for phase in range(PHASES + 1):
        start = phase * PERIOD + PERIOD / 2
        if start < STOP:
            points += [(start, 0.0), (start + 1e-12, -current), (start + width + 1e-12, -current),
                       (start + width + 2e-12, 0.0)]
    return points


def value_at(points, time):
    points = sorted(points)
    if time <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= time <= right:
            return low if right == left else low + (high - low) * (time - left) / (right - left)
    return points[-1][1]


def signals(slice_delays, static_delays):
    a, b, carry_in = ([operands[index] for operands in OPERANDS] for index in range(3))
    totals = [sum(operands) for operands in OPERANDS]
    sums, carries = [total & 1 for total in totals], [total >> 1 for total in totals]
    return {
        "v(clk)": clock(),
        "v(a0)": level(a), "v(a0_n)": level([1 - value for value in a]),
        "v(b0)": level(b), "v(b0_n)": level([1 - value for value in b]),
        "v(c0)": level(carry_in), "v(c0_n)": level([1 - value for value in carry_in]),
        "v(s0)": precharged(slice_delays["s0"], sums),
        "v(s0_n)": precharged(slice_delays["s0"], [1 - value for value in sums]),
        "v(c1)": precharged(slice_delays["c1"], carries),
        "v(c1_n)": precharged(slice_delays["c1"], [1 - value for value in carries]),
        "v(static_a0)": level(a), "v(static_b0)": level(b), "v(static_c0)": level(carry_in),
        "v(static_s0)": static_output(sums, static_delays["s0"]),
        "v(static_c1)": static_output(carries, static_delays["c1"]),
        "i(vvdd)": [(0.0, -SLICE_CURRENT), (STOP, -SLICE_CURRENT)],
        "i(vclock_vdd)": clock_current(),
    }


def write(path, columns):
    times = sorted({time for points in columns.values() for time, _ in points if time <= STOP} | {STOP})
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *columns]) + "\n")
        for time in times:
            stream.write(" ".join([f"{time:.6e}", *(f"{value_at(points, time):.6e}" for points in columns.values())])
                         + "\n")


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    write(os.path.join(folder, "comparison_clean.txt"), signals(SLICE_DELAYS, STATIC_DELAYS))

    swapped = {"s0": [350, 500, 300], "c1": [200, 250, 400]}
    static_swapped = {"s0": [None, 200, 100], "c1": [None, None, 150]}
    write(os.path.join(folder, "comparison_swapped.txt"), signals(swapped, static_swapped))

    still = {"s0": [350, None, 500], "c1": [200, 400, 250]}
    write(os.path.join(folder, "comparison_no_rise.txt"), signals(still, STATIC_DELAYS))

    wrong = signals(SLICE_DELAYS, STATIC_DELAYS)
    wrong["v(static_s0)"] = static_output([0, 1, 1], STATIC_DELAYS["s0"])
    write(os.path.join(folder, "comparison_static_wrong.txt"), wrong)

    # CLK rises 2 ns early in the first phase, so the energy's period reads 12 ns and its last period ends
    # after the run
    early = signals(SLICE_DELAYS, STATIC_DELAYS)
    early["v(clk)"] = clock(first_rise=3e-9)
    write(os.path.join(folder, "comparison_early_clock.txt"), early)

    alone = signals(SLICE_DELAYS, STATIC_DELAYS)
    alone["v(static_a0)"] = [(0.0, 0.0)]
    write(os.path.join(folder, "comparison_static_alone.txt"), alone)
    return 0


if __name__ == "__main__":
    sys.exit(main())
