"""Build one primitive PCell into a GDS from string parameters (CLI).

  python -m pcells.build IDOM_Stack out.gds type=n W=0.64 L=0.13 depth=3 fingers=1

A bad parameter prints the error (naming the parameter and the rule) and writes nothing.
"""
from __future__ import annotations

import sys

from pcells.geometry import ParamError
from pcells.library import PCELLS
from pcells.writer import write_gds


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 2 or argv[0] not in PCELLS:
        print(f"usage: python -m pcells.build {{{'|'.join(PCELLS)}}} OUT.gds name=value ...",
              file=sys.stderr)
        return 2
    name, out, kv = argv[0], argv[1], argv[2:]
    cls, fn = PCELLS[name]
    params = dict(cls.PARAMS)
    for item in kv:
        k, sep, v = item.partition("=")
        if not sep or k not in params:
            print(f"error: unknown parameter {item!r} for {name} (known: {', '.join(params)})",
                  file=sys.stderr)
            return 2
        params[k] = v
    try:
        shapes = fn(*[params[n] for n, _ in cls.PARAMS])
    except ParamError as e:
        print(f"error: {name}: {e}", file=sys.stderr)
        return 1
    write_gds(shapes, name, out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
