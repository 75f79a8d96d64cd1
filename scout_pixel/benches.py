# ==========================================================================
# benches.py : bench decks from their templates
# ==========================================================================

from pathlib import Path

from scout_pixel import design, equations, netlist

# pixels of a row besides the one under test
ROW_COPIES = 31

BENCHES = ("dc", "settle", "alternate", "isi", "powerup")


def values(point):
    led = equations.led_fit()
    return {
        "iref_ua":    point["bias"]["iref_ua"],
        "led_is":     f"{led.saturation_current:.6e}",
        "led_nvt":    f"{led.emission_voltage:.6f}",
        "led_c_ff":   f"{equations.LED_COUNT * equations.LED_CAPACITANCE * 1e15:.1f}",
        "vdda":       equations.VDDA,
        "row_copies": ROW_COPIES,
    }


def write(point, folder="benches"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        template = netlist.environment().get_template(f"{bench}.sp.j2")
        path = folder / f"{bench}.sp"
        path.write_text(template.render(**values(point)))
        written.append(path)
    return written


def main(design_path=design.DESIGN, folder="benches"):
    for path in write(design.load(design_path), folder):
        print(f"wrote {path}")
