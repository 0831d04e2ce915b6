"""Stage-1 capacitors against the planning inputs that the sizer will replace."""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gomsa import mim, planner, spec  # noqa: E402
from gomsa.cells import caparray  # noqa: E402

SPEC = "specs/stage1.toml"
PARASITICS_PF = (0.2, 0.3, 0.4, 0.5)
EXCESS = (1.5, 2.0, 2.5, 3.0)
# 6 is the plan's figure; 8/3 is (4/3) n kT/(beta Ceff) at n = 2, the OTA alone
HOLD_KT = (8 / 3, 6.0)


def choose(stage, kit, limits, scale, **planning):
    changed = dataclasses.replace(stage, planning={**stage.planning, **planning})
    return planner.choose_capacitors(changed, kit, scale, limits)


def main():
    stage = spec.load(SPEC)
    kit = mim.load()
    wmin, wmax, lmin, lmax = caparray.size_limits()
    limits = (max(wmin, lmin), min(wmax, lmax))
    best = planner.choose_configuration([planner.optimum(item, stage.stages) for item in planner.CONFIGURATIONS])
    scale = planner.next_stage_scale(best.configuration, best.delta, stage.stages)

    for hold in HOLD_KT:
        print(f"\nhold noise {hold:.3g} kT/(beta Ceff): Cs = Cf nominal in pF (units x side in um), "
              f"total noise in uV at {stage.hottest.temp:g} C and the {stage.noise['mim_corner']} MIM corner")
        print("| Cp (pF) | " + " | ".join(f"n = {excess:g}" for excess in EXCESS) + " |")
        print("|---|" + "---|" * len(EXCESS))
        for parasitic in PARASITICS_PF:
            cells = []
            for excess in EXCESS:
                choice = choose(stage, kit, limits, scale, cp_pf=parasitic, noise_excess=excess, hold_noise_kt=hold)
                cells.append(f"{choice.cs_pf:.3f} ({choice.units} x {choice.side_um:g}), {choice.noise.total_uv:.1f}")
            print(f"| {parasitic:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
