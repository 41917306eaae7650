from . import loop
from .search import greatest


def misses(sizer, result):
    """Every figure that misses its locked limit or the plan's budget, as one line each."""
    rules, target, found = sizer.rules, sizer.target, []
    low, high = target["q_range"]
    for name, each in result.figures.items():
        if each.f0_worst_pct > sizer.f0_budget_pct:
            found.append(f"f0 at {name}: {each.f0_worst_pct:.2f}% with the 3-sigma terms, over {sizer.f0_budget_pct:g}%")
        if abs(each.lag_deg) > rules["lag_budget_deg"]:
            found.append(f"lag at f0 at {name}: {each.lag_deg:+.2f} degrees, over {rules['lag_budget_deg']:g}")
        if not low <= each.q <= high:
            found.append(f"Q at {name}: {each.q:.3f}, outside {low:g} to {high:g}")
        if not (low <= each.q_range[0] and each.q_range[1] <= high):
            found.append(f"Q at {name} with 3-sigma matching: {each.q_range[0]:.3f} to {each.q_range[1]:.3f}, "
                         f"outside {low:g} to {high:g}")
        if 3 * each.offset["residual"] + rules["injection_mv"] > target["offset_mv"]:
            found.append(f"residual offset at {name}: {3 * each.offset['residual'] + rules['injection_mv']:.3f} mV "
                         f"at 3 sigma, over {target['offset_mv']:g} mV")
        if 3 * each.offset["loop"] + rules["injection_mv"] > target["offset_mv"]:
            found.append(f"loop offset at {name}: {3 * each.offset['loop'] + rules['injection_mv']:.3f} mV at 3 sigma, "
                         f"over {target['offset_mv']:g} mV")
        if each.node_gain < rules["gain_least"]:
            found.append(f"DC gain of integrator 1's node at {name}: {each.node_gain:.0f}, under {rules['gain_least']}")
        if each.least_margin < rules["margin_v"]:
            found.append(f"saturation margin at {name}: {1000 * each.least_margin:.1f} mV, "
                         f"under {1000 * rules['margin_v']:.0f} mV")
        ratio = 2 * each.current / result.nominal_tail
        if not loop.TAIL_RANGE[0] <= ratio <= loop.TAIL_RANGE[1]:
            found.append(f"tail at {name}: {ratio:.2f} times nominal, outside the tuning range")
    supply = result.figures[greatest({name: each.supply for name, each in result.figures.items()})]
    if supply.supply > target["supply_a"]:
        found.append(f"supply current at {supply.name}: {1000 * supply.supply:.3f} mA, over {1000 * target['supply_a']:g} mA")
    for name, figures in result.loop.corners.items():
        if figures.phase_margin < loop.PHASE_MARGIN_MIN:
            found.append(f"loop phase margin at {name}: {figures.phase_margin:.1f} degrees, under {loop.PHASE_MARGIN_MIN:g}")
        if figures.lock_time > target["lock_time_s"]:
            found.append(f"lock time at {name}: {1e6 * figures.lock_time:.1f} us, over {1e6 * target['lock_time_s']:g} us")
    if result.area.miss:
        found.append(f"area before routing: {result.area.total_um2:,.0f} um2, over {result.area.limit_um2:,.0f} um2")
    return found
