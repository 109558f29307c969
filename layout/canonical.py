"""Puts Magic's extracted netlist in one fixed order: layout/canonical.py FILE (rewritten in place).

Magic writes the same devices and capacitors in an order that changes from run to run, and
ngspice's results move with the order of a netlist's elements (its matrix ordering), so two runs of
the same source gave loop figures a few percent apart. Devices are sorted by their connections and
parameters, capacitors by their two nodes and value, and each is renumbered in that order; the
netlist itself is unchanged.
"""
import sys


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = sys.argv[1]
    lines = open(path).read().splitlines()
    head, devices, caps, tail = [], [], [], []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and not tail:
            devices.append(" ".join(words[1:]))
        elif words and words[0][0] in "Cc" and not tail:
            a, b = sorted(words[1:3])
            caps.append((a, b, " ".join(words[3:])))
        elif line.lower().startswith(".ends") or tail:
            tail.append(line)
        elif words and words[0][0] in "RrMmDdLlVvIiEeGgFfHh":
            sys.exit(f"layout/canonical.py: an element this script does not order: {line}")
        else:
            head.append(line)
    if not tail or not devices:
        sys.exit(f"layout/canonical.py: {path} has no .ends or no devices")
    out = head + [f"X{k} {d}" for k, d in enumerate(sorted(devices))]
    out += [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(caps))]
    open(path, "w").write("\n".join(out + tail) + "\n")


if __name__ == "__main__":
    main()
