"""VCTRL window bench: locked VCTRL from the core, then the OTA's 52 dB output range."""

import os
import sys
from pathlib import Path

from command import deck_text, run_deck


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # LOCKED VCTRL AT THIS LOAD
    search, _ = run_deck("lock_search", deck_text("benches/lock_search.sp", header, netlist),
                         folder)
    if "vctrl_search" not in search:
        raise RuntimeError("lock search printed no vctrl_search")
    vctrl = search["vctrl_search"]
    print(f"vctrl_lock_v = {vctrl:.5f}")

    # OTA RANGE
    # A DC sweep of the OTA copy alone: sweeping it inside the core's deck solved the
    # whole core at every point and took minutes.
    extra = f".control\nset vctrl_lock = {vctrl:.6f}\n.endc\n"
    figures, _ = run_deck("window_ota", deck_text("benches/window_ota.sp", header, netlist, extra),
                          folder)
    for name in ("ota_range_low_v", "ota_range_high_v", "vctrl_margin_v"):
        if name not in figures:
            raise RuntimeError(f"window deck printed no {name}")
        print(f"{name} = {figures[name]:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, OSError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
