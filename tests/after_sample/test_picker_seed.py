# ---------------------------------------------------------------------------
# test_picker_seed.py : picked bounds against the seed function's
# ---------------------------------------------------------------------------
from pathlib import Path

from olarcfinder.measure import bounds, characterize, seeds

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ("DFFHQNx1", "DHLx1")


def test_picker_and_seed_function_agree_on_every_point_of_the_sample():
    # every search job that make sample ran, read back from its cache; a miss runs nothing new
    # here, because the sample was built from these very decks
    compared = 0
    for cell in SAMPLE:
        setup = characterize.prepare(cell, "tt", ROOT / "build")
        runs = ROOT / "build" / "runs" / cell / "tt"
        assert runs.is_dir(), f"{runs} is missing: run make sample first"
        # a part whose time step collapsed ran again in a folder of its own, and only that one is
        # cached; a probe is checked at a few loads and gives no bound to compare
        jobs = [folder for folder in sorted(runs.iterdir())
                if (folder / "deck.sp").is_file() and "compose loads" in (folder / "deck.sp").read_text()
                and not (runs / f"{folder.name}_half_step").is_dir() and "_probe" not in folder.name]
        assert jobs, f"no search job in {runs}"
        for folder in jobs:
            deck = (folder / "deck.sp").read_text()
            result = setup.run(folder.name, deck)
            assert result.cached, f"{folder}: not in the sample's cache"
            points = sorted({int(record["point"]) for record in result.records if "point" in record})
            criterion = "delay" if "meas tran dly" in deck else "excursion"
            picked = bounds.pick_points(result.records, points, "search", str(folder), len(setup.header.delay_loads))
            carried = seeds.job_seeds(result.records, points, str(folder), criterion)
            for index in points:
                where = f"{folder.name} point {index}"
                assert picked[index].pushout == carried[index].bound, where
                assert picked[index].passfail == carried[index].passfail, where
                assert picked[index].setter == carried[index].load, where
            compared += len(points)

    # the sample's tables: 4 setup and hold tables of 49 points and 4 pulse tables of 7 for
    # each cell, at least
    assert compared >= 2 * (4 * 49 + 2 * 7)
