#!/usr/bin/env python3
"""Copy of ngspice's Verilator shim that handles ports wider than 32 bits.

The stock shim sets and reads port bits with `1 << bit` on an int, so bits from 31 up of the
controller's 66-bit input land in the wrong place. Every replacement must match the count given
below, so a changed shim stops the build instead of giving a wrong copy.
"""
import re
import shutil
import sys
from pathlib import Path

HELPERS = """
/* Added by khomet scripts/cosim_shim.py: bit access that is right for every port width
 * (CData, SData, IData, QData and VlWide). */
template <typename T>
static inline void shim_put_bit(T &v, unsigned int b, unsigned int val)
{
    const T m = static_cast<T>(static_cast<T>(1) << b);
    if (val)
        v |= m;
    else
        v &= static_cast<T>(~m);
}

template <std::size_t N>
static inline void shim_put_bit(VlWide<N> &v, unsigned int b, unsigned int val)
{
    const EData m = static_cast<EData>(1) << (b % VL_EDATASIZE);
    if (val)
        v[b / VL_EDATASIZE] |= m;
    else
        v[b / VL_EDATASIZE] &= ~m;
}

template <typename T>
static inline bool shim_get_bit(const T &v, unsigned int b)
{
    return (v >> b) & 1;
}

template <std::size_t N>
static inline bool shim_get_bit(const VlWide<N> &v, unsigned int b)
{
    return (v[b / VL_EDATASIZE] >> (b % VL_EDATASIZE)) & 1;
}
"""

# (pattern, replacement, how many times it must match). Patterns ignore spacing.
RULES = [
    # Wide ports appear in inputs.h as VL_DATA(W,name,msb,lsb,words): accept the extra argument.
    (r"#define\s+VL_DATA\(\s*size\s*,\s*name\s*,\s*msb\s*,\s*lsb\s*\)",
     "#define VL_DATA(size, name, msb, lsb, ...)", 6),
    (r"topp->name\s*=\s*val\s*\?\s*1\s*:\s*0\s*;",
     "shim_put_bit(topp->name, 0, val);", 2),
    (r"topp->name\s*\|=\s*\(\s*1\s*<<\s*\(\s*msb\s*-\s*index\s*\)\s*\)\s*;",
     "shim_put_bit(topp->name, msb - index, 1);", 1),
    # The inout branch has `|` where `|=` is meant; the replacement sets the bit.
    (r"topp->name\s*\|\s*\(\s*1\s*<<\s*\(\s*msb\s*-\s*index\s*\)\s*\)\s*;",
     "shim_put_bit(topp->name, msb - index, 1);", 1),
    (r"topp->name\s*&=\s*~\s*\(\s*1\s*<<\s*\(\s*msb\s*-\s*index\s*\)\s*\)\s*;",
     "shim_put_bit(topp->name, msb - index, 0);", 2),
    (r"if\s*\(\s*topp->name\s*&\s*\(\s*1\s*<<\s*i\s*\)\s*\)",
     "if (shim_get_bit(topp->name, i))", 2),
    (r'(#include\s+"ngspice/cosim\.h"[^\n]*\n)',
     lambda m: m.group(1) + HELPERS, 1),
]


def widen(text):
    """Return the shim text with every rule applied; raise ValueError on any surprise."""
    for pattern, replacement, expected in RULES:
        text, count = re.subn(pattern, replacement, text)
        if count != expected:
            raise ValueError(f"pattern {pattern!r} matched {count} times, expected {expected}")
    # Every bit operation of the original must be gone: no `1 <<` may remain outside the helpers.
    body = text.replace(HELPERS, "")
    if re.search(r"\b1\s*<<", body):
        raise ValueError("a `1 <<` bit operation is left in the shim")
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    src, out = Path(argv[1]), Path(argv[2])
    for name in ("verilator_shim.cpp", "verilator_main.cpp", "ngspice/cmtypes.h"):
        if not (src / name).is_file():
            print(f"cosim_shim: missing {src / name}", file=sys.stderr)
            return 1
    try:
        text = widen((src / "verilator_shim.cpp").read_text())
    except ValueError as err:
        print(f"cosim_shim: {err}", file=sys.stderr)
        return 1
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "verilator_shim.cpp").write_text(text)
    shutil.copy(src / "verilator_main.cpp", out / "verilator_main.cpp")
    shutil.copytree(src / "ngspice", out / "ngspice")
    print(f"cosim_shim: wrote {out / 'verilator_shim.cpp'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
