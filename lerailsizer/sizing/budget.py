# Whole-amplifier supply current

import math

from lerailsizer.errors import SizingError

RAILS = ("lower", "upper")


def whole_supply(choices, prediction):
    """Predicted supply current of the whole amplifier at each corner and common-mode extreme, in uA.

    The built cells give their own predictions. The cells not built yet take their shares from the
    design's [budget] table, in Inom at that corner, and the output stage follows the generator's scale.
    """
    budget = choices.get("budget")
    if not isinstance(budget, dict):
        raise SizingError("design.toml has no [budget] table for the supply current")
    try:
        shares = {"lower": float(budget["summation_lower_inom"]), "upper": float(budget["summation_upper_inom"])}
        output = float(budget["output_stage_ua"])
        ratio = float(choices["bias"]["branch_ratio"])
        branch = float(choices["bias"]["inom_ua"]) / ratio
        bias = prediction["bias"]["bias"]
        stage = prediction["input_stage"]["input"]
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the supply budget cannot be formed: {error}") from error
    found = {}
    for name, entry in bias.items():
        if name not in stage:
            raise SizingError(f"the input stage has no prediction at {name}")
        try:
            inom = entry["outputs"]["ib_input"]["ua"] * ratio
            scale = entry["outputs"]["ib_input"]["ua"] / branch
            input_stage = {"lower": stage[name]["idd_ua"][0], "upper": stage[name]["idd_ua"][-1]}
            # The input stage counts its own bias input, so the generator's share leaves that output out
            generator = entry["idd_ua"] - entry["outputs"]["ib_input"]["ua"]
        except (KeyError, IndexError, TypeError) as error:
            raise SizingError(f"the prediction at {name} lacks a figure of the budget: {error}") from error
        found[name] = {}
        for rail in RAILS:
            parts = {"input_stage": input_stage[rail], "summation": shares[rail] * inom,
                     "output_stage": output * scale, "bias": generator}
            found[name][rail] = {"parts": parts, "total": sum(parts.values()), "inom": inom}
    return found


def check(supplies, limit):
    """Refuse a design whose whole supply current is over limit uA at some corner and rail."""
    if not supplies:
        raise SizingError("no supply current was predicted")
    for name, rails in supplies.items():
        for rail in RAILS:
            try:
                total = float(rails[rail]["total"])
            except (KeyError, TypeError, ValueError) as error:
                raise SizingError(f"at {name} the {rail} supply current is missing or not a number") from error
            if not math.isfinite(total):
                raise SizingError(f"at {name} the {rail} supply current is not a number")
            if total > limit:
                raise SizingError(f"at {name} the whole amplifier is predicted to draw {total:.1f} uA at the {rail} "
                                  f"common-mode extreme, over supply_limit_ua = {limit:g} uA; bring Inom down first")


def worst(supplies):
    """The corner and rail of the greatest whole supply current."""
    return max(((name, rail) for name, rails in supplies.items() for rail in RAILS),
               key=lambda key: supplies[key[0]][key[1]]["total"])


def report(supplies, limit):
    lines = ["# Supply current of the whole amplifier", "",
             "Predicted by `lerailsizer size`. The bias cell and the input stage give their own predictions; the "
             "summation stage takes its share of the plan in Inom at each corner, and the output stage its plan "
             "current times the generator's scale there.", "",
             "| corner | rail | Inom (uA) | input stage | summation (plan) | output stage (plan) | bias cell less ib_input | total (uA) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, rails in supplies.items():
        for rail in RAILS:
            entry = rails[rail]
            parts = entry["parts"]
            lines.append(f"| {name} | {rail} | {entry['inom']:.2f} | {parts['input_stage']:.1f} | "
                         f"{parts['summation']:.1f} | {parts['output_stage']:.1f} | {parts['bias']:.1f} | "
                         f"{entry['total']:.1f} |")
    name, rail = worst(supplies)
    lines += ["", f"The greatest is {supplies[name][rail]['total']:.1f} uA, at {name} at the {rail} extreme, "
                  f"against the sizing's limit of {limit:g} uA."]
    return "\n".join(lines) + "\n"
