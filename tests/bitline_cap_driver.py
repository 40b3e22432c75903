# ==============================================================================
# bitline_cap_driver.py  Calls the bit-line split and log reader
# ==============================================================================
"""split FULL NO_WIRE NO_ACCESS NO_JUNCTION, or read LOG RETURNCODE."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bitline_cap


def main():
    mode, arguments = sys.argv[1], sys.argv[2:]
    if mode == "split":
        names = ("full", "no_wire", "no_access", "no_junction")
        if len(arguments) != len(names):
            sys.exit("split takes %d capacitances" % len(names))
        try:
            c = dict(zip(names, (float(value) for value in arguments)))
            print(bitline_cap.report(bitline_cap.split(c)))
        except ValueError as error:
            sys.exit(str(error))
    elif mode == "read":
        with open(arguments[0]) as handle:
            value = bitline_cap.capacitance(handle.read(), int(arguments[1]))
        if value is None:
            sys.exit("no capacitance in %s" % arguments[0])
        print("c_ff = %s" % value)
    else:
        sys.exit("unknown mode %s" % mode)


if __name__ == "__main__":
    main()
