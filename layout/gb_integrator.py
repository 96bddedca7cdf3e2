# gopburst integrator layout

from gb_devices import Sheet


def gb_integrator(layout):
    raise SystemExit("gb_integrator is not drawn yet")
