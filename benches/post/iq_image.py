"""Iq_image bench figures: the rejection from one run of each tone against the image response measured directly."""

import os

from benches.post import iq_reject
from okemira import measure


def response(path, rf_hz):
    """Gain through an ideal 90 degree combination that passes the wanted tone, I - jQ in phasors."""
    rf, upper, _ = iq_reject.outputs(path, rf_hz)
    return 2 * abs(upper) / rf


def figures(wanted_path, image_path):
    wanted = iq_reject.tone_figures(wanted_path, iq_reject.WANTED_HZ, 90.0)["irr_db"]
    image = iq_reject.tone_figures(image_path, iq_reject.IMAGE_HZ, -90.0)["irr_db"]
    direct = measure.ratio_db(response(wanted_path, iq_reject.WANTED_HZ), response(image_path, iq_reject.IMAGE_HZ))
    return {
        "irr_wanted_db": wanted,
        "irr_image_db": image,
        "irr_direct_db": direct,
        "wanted_difference_db": wanted - direct,
        "image_difference_db": image - direct,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"iq_image: reading the wanted and the image run in {folder}")
    try:
        result = figures(os.path.join(folder, "iq_image_wanted.txt"), os.path.join(folder, "iq_image_image.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
