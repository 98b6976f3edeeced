# ============================================================================
# activity.py: switching activity of each traced bit, for OpenSTA
# ============================================================================
"""Reads a VCD and writes one Tcl call `net_activity NAME DENSITY DUTY` per bit below SCOPE.

Nested scopes are joined with dots, as the flattened netlist names its nets (u_count.gray_s1[3]).
DENSITY is in transitions per ns and DUTY is the fraction of the trace spent high.
"""
import argparse
import sys

TIMESCALE_NS = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0}


def bit_names(name, range_text):
    if not range_text.startswith("["):
        return [name]
    ends = [int(x) for x in range_text[1:-1].split(":")]
    msb, lsb = ends[0], ends[-1]
    step = -1 if msb >= lsb else 1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def read_header(lines, scope):
    """Bits of every variable below scope, by VCD identifier, and the timescale in ns."""
    codes, stack, timescale = {}, [], None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            text = words[1] if len(words) > 2 else next(lines).split()[0]
            if text not in TIMESCALE_NS:
                raise ValueError(f"timescale {text}")
            timescale = TIMESCALE_NS[text]
        elif words[0] == "$scope":
            stack.append(words[2])
        elif words[0] == "$upscope":
            stack.pop()
        elif words[0] == "$var" and stack[:len(scope)] == scope:
            name = ".".join(stack[len(scope):] + [words[4]])
            codes.setdefault(words[3], []).append(bit_names(name, words[5]))
        elif words[0] == "$enddefinitions":
            break
    if timescale is None or not codes:
        raise ValueError("no timescale or no variable below the scope")
    return codes, timescale


def activities(path, scope):
    with open(path) as f:
        lines = iter(f)
        codes, timescale = read_header(lines, scope.split("/"))
        state = {}  # bit: [value, time of the last change, transitions, time high]
        time = 0

        def change(code, value):
            for bits in codes.get(code, ()):
                padded = value.rjust(len(bits), "0" if value[0] in "01" else value[0])
                for bit, new in zip(bits, padded[-len(bits):]):
                    old = state.get(bit)
                    if old is None:
                        state[bit] = [new, time, 0, 0]
                    elif new != old[0]:
                        if old[0] == "1":
                            old[3] += time - old[1]
                        if old[0] in "01" and new in "01":
                            old[2] += 1
                        old[0], old[1] = new, time

        for line in lines:
            first = line[:1]
            if first == "#":
                time = int(line[1:])
            elif first in "bB":
                value, code = line[1:].split()
                change(code, value.lower())
            elif first in "01xXzZ":
                change(line[1:].strip(), first.lower())

    if time == 0:
        raise ValueError("the trace has no length")
    for bit, (value, since, transitions, high) in sorted(state.items()):
        if value == "1":
            high += time - since
        yield bit, transitions / (time * timescale), high / time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("vcd")
    parser.add_argument("scope", help="instance path in the VCD, with slashes")
    args = parser.parse_args(argv)
    for bit, density, duty in activities(args.vcd, args.scope):
        print(f"net_activity {{{bit}}} {density:.6g} {duty:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
