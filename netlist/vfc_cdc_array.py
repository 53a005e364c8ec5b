"""Timing capacitor array of vfc_cdc"""

import sys
from pathlib import Path

# Unit and fixed-part sizes, in um
UNIT = 5.4
FIXED = 33.7
FIXED_PLATES = 4
BITS = 7

OUTPUT = Path(__file__).resolve().parent / "vfc_cdc_array.spice"


def lines():
    text = [
        "* vfc_cdc_array",
        "* Typed out by netlist/vfc_cdc_array.py: edit the script and run make netlist.",
        "",
        f".subckt vfc_cdc_array vc vss {' '.join(f'b{bit}' for bit in range(BITS))}",
        "",
        f"* fixed part Cf, {FIXED_PLATES} plates of about 1.71 pF",
        "* the bottom plate sits on vss so that its substrate capacitance is shorted",
    ]
    for plate in range(FIXED_PLATES):
        text.append(f"XCF{plate} vc vss cap_cmim w={FIXED}u l={FIXED}u")

    # Bit k holds 2^k units of about 44.6 fF
    for bit in range(BITS):
        text += ["", f"* bit {bit}, {2 ** bit} unit{'s' if bit else ''}"]
        for unit in range(2 ** bit):
            text.append(f"XCU{bit}_{unit:02d} vc b{bit} cap_cmim w={UNIT}u l={UNIT}u")
    text += ["", ".ends vfc_cdc_array"]
    return text


def main():
    # Write the file, or print it with --stdout
    text = "\n".join(lines()) + "\n"
    if "--stdout" in sys.argv[1:]:
        sys.stdout.write(text)
    else:
        OUTPUT.write_text(text)
        print(f"netlist: wrote {OUTPUT.name}", flush=True)


if __name__ == "__main__":
    main()
