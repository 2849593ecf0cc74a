# Whole-amplifier supply current

import math

from lerailsizer.errors import SizingError

RAILS = ("lower", "upper")


# Bias outputs that the first_stage bench's supply current already counts, and the output stage's
FIRST_STAGE_OUTPUTS = ("ib_input", "ib_ncas", "ib_psrc", "ib_pcas")
OUTPUT_STAGE_OUTPUTS = ("ib_out",)


def whole_supply(choices, prediction):
    """Predicted supply current of the whole amplifier at each corner and common-mode extreme, in uA.

    The built cells give their own predictions. Once the summation stage exists, its first_stage figure
    counts the input stage, the summation stage and the bias outputs that feed them. Once the output stage
    exists, the first stage is taken at N15's gate level from the ac prediction, and the output stage counts
    P15 and the diode that ib_out runs through. A cell not built yet takes its share from the design's
    [budget] table, and the output stage follows the generator's scale.
    """
    budget = choices.get("budget")
    if not isinstance(budget, dict):
        raise SizingError("design.toml has no [budget] table for the supply current")
    first = prediction.get("summation", {}).get("first_stage")
    amplifier = prediction.get("rropamp", {}).get("ac")
    built = prediction.get("output_stage", {}).get("output")
    if (amplifier is None) != (built is None):
        raise SizingError("the output stage and the amplifier must both be predicted, or neither")
    try:
        output = float(budget["output_stage_ua"])
        ratio = float(choices["bias"]["branch_ratio"])
        branch = float(choices["bias"]["inom_ua"]) / ratio
        bias = prediction["bias"]["bias"]
        stage = prediction["input_stage"]["input"]
        if first is None:
            shares = {"lower": float(budget["summation_lower_inom"]), "upper": float(budget["summation_upper_inom"])}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the supply budget cannot be formed: {error}") from error
    found = {}
    for name, entry in bias.items():
        if name not in stage or (first is not None and name not in first):
            raise SizingError(f"the input or summation stage has no prediction at {name}")
        try:
            inom = entry["outputs"]["ib_input"]["ua"] * ratio
            scale = entry["outputs"]["ib_input"]["ua"] / branch
            if amplifier is not None:
                stages = {rail: {"first_stage": amplifier[name]["first_stage_ua"][index],
                                 "output_stage": built[name]["output_ua"]} for rail, index in (("lower", 0), ("upper", -1))}
                counted = FIRST_STAGE_OUTPUTS + OUTPUT_STAGE_OUTPUTS
            elif first is None:
                stages = {rail: {"input_stage": stage[name]["idd_ua"][index], "summation": shares[rail] * inom}
                          for rail, index in (("lower", 0), ("upper", -1))}
                counted = ("ib_input",)
            else:
                stages = {rail: {"first_stage": first[name]["idd_ua"][index]} for rail, index in (("lower", 0), ("upper", -1))}
                counted = FIRST_STAGE_OUTPUTS

            # The stages count the outputs that they receive, so the generator's share leaves those out
            generator = entry["idd_ua"] - sum(entry["outputs"][port]["ua"] for port in counted)
        except (KeyError, IndexError, TypeError) as error:
            raise SizingError(f"the prediction at {name} lacks a figure of the budget: {error}") from error
        found[name] = {}
        for rail in RAILS:
            parts = dict(stages[rail], bias=generator)
            parts.setdefault("output_stage", output * scale)
            for part, value in parts.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"at {name} the {rail} supply current of {part} is not a number: {value!r}")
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
    columns = list(next(iter(next(iter(supplies.values())).values()))["parts"])
    titles = {"input_stage": "input stage", "summation": "summation (plan)", "first_stage": "first stage",
              "output_stage": "output stage", "bias": "bias cell less the outputs counted"}
    lines = ["# Supply current of the whole amplifier", "",
             "Predicted by `lerailsizer size`. The built cells give their own predictions. The first stage counts "
             "the input stage, the summation stage and the bias outputs that feed them, at N15's gate level once the "
             "output stage exists, and the output stage counts P15 and the diode that ib_out runs through. A stage "
             "not built yet takes its plan share, and an output stage not built yet its plan current times the "
             "generator's scale.", "",
             "| corner | rail | Inom (uA) | " + " | ".join(titles[column] for column in columns) + " | total (uA) |",
             "|---" * (4 + len(columns)) + "|"]
    for name, rails in supplies.items():
        for rail in RAILS:
            entry = rails[rail]
            parts = entry["parts"]
            lines.append(f"| {name} | {rail} | {entry['inom']:.2f} | "
                         + " | ".join(f"{parts[column]:.1f}" for column in columns) + f" | {entry['total']:.1f} |")
    name, rail = worst(supplies)
    lines += ["", f"The greatest is {supplies[name][rail]['total']:.1f} uA, at {name} at the {rail} extreme, "
                  f"against the sizing's limit of {limit:g} uA."]
    return "\n".join(lines) + "\n"
