#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_check.py   Decisions and residues of two runs compared
# ----------------------------------------------------------------------------
"""Compare an mc run with the same sample run at a stricter time step.

Usage: step_check.py VDD RUN_FOLDER STRICT_FOLDER

Each folder holds the mc.dat that benches/mc.sp writes. Every decision must
agree and every residue lie within 0.1 mV, else the exit status is 1.
"""

import sys

import numpy as np

from havris import measure, post, waves


def conversions(folder, vdd):
    table = waves.read_table(f"{folder}/mc.dat", (post.VOP, post.VON, post.HOLD, *post.DOUT))
    pairs = post.holds(table, vdd)
    time = table["time"]
    vo = waves.at(time, waves.differential(table, post.VOP, post.VON), pairs[:, 1])
    bits = np.array([measure.bits_of(waves.at(time, table[name], pairs[:, 1]), vdd) for name in post.DOUT])
    return vo, bits


def main(vdd, normal, strict, limit=1e-4):
    vo, bits = conversions(normal, float(vdd))
    vo_strict, bits_strict = conversions(strict, float(vdd))
    if vo.shape != vo_strict.shape:
        print(f"the runs hold {vo.size} and {vo_strict.size} conversions")
        return 1
    differ = int(np.sum(np.any(bits != bits_strict, axis=0)))
    worst = float(np.max(np.abs(vo - vo_strict)))
    print(f"conversions = {vo.size}")
    print(f"decisions_differing = {differ}")
    print(f"residue_difference_mv = {worst * 1e3:.4f}")
    return int(differ > 0 or worst > limit)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    sys.exit(main(*sys.argv[1:]))
