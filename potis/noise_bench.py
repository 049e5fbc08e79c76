"""The noise-share bench: calibrate, then the IP's input-referred noise split by block and device."""

from potis import measure
from potis.filter_bench import CORE, MIXER, calibrate, held_logic, references, supplies
from potis.spice import Corner, SimulationError, run, run_bench

TOP_DEVICES = 12


def listing(corner, code):
    """ngspice's integrated noise of every device at code, with the mixer resistor noiseless."""
    body = [supplies(corner.vdd), MIXER.format(noisy=0, drive=1), references(corner.vdd),
            *held_logic(code, corner.vdd), CORE, ".control", "set num_threads=1", "set sqrnoise",
            "noise v(outp,outn) iin dec 20 10k 10meg 1", "setplot noise2", "print all > shares.txt", ".endc"]
    run(corner, "shares", "\n".join(body))
    path = corner.folder / "shares.txt"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path.read_text().splitlines()


def main():
    corner = Corner()
    code, _ = calibrate(corner)
    total, devices = measure.noise_powers(listing(corner, code))

    # ngspice integrates the density its own way, so this total sits a few percent from the
    # filter bench's in_rms_na; the shares are what this bench is for.
    print(f"code = {code}")
    print(f"in_rms_ngspice_na = {1e9 * total ** 0.5:.6g}")
    for group, share in measure.noise_shares(total, devices).items():
        print(f"{group}_pct = {share:.4g}")

    # Largest devices, for the designer; their names change with the schematics and are not judged.
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:TOP_DEVICES]
    for device, power in ranked:
        print(f"* {100 * power / total:6.2f} %  {device}")


if __name__ == "__main__":
    run_bench(main, "noise-share bench")
