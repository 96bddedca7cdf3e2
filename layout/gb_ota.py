# gopburst ota layout

from gb_devices import Sheet


def gb_ota(layout):
    raise SystemExit("gb_ota is not drawn yet")
