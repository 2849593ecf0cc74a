# gm/ID tables of a design

from lerailsizer.errors import LerailError
from lerailsizer.gmid import sweep
from lerailsizer.gmid.catalogue import plans
from lerailsizer.gmid.table import StorageError, stored


def load(design, build_folder, kit="sky130A"):
    """Every table of the design, keyed by (unit name, corner name).

    A missing or out-of-date table is an error. A damaged one is swept again here, because its plan is known
    to be current.
    """
    tables = {}
    for plan in plans(design, build_folder, kit):
        try:
            table = stored(plan)
        except StorageError as error:
            print(f"gm/ID table {plan.label} is damaged, sweeping it again: {error}", flush=True)
            sweep.measure(plan)
            table = stored(plan)
        if table is None:
            raise LerailError(f"table for {plan.unit} at {plan.corner.name} is missing or out of date; "
                              "run `python -m lerailsizer characterise`")
        tables[plan.unit, plan.corner.name] = table
    return tables
