"""Reader of cocotb's results files (JUnit XML) for the logic bench."""

import dataclasses
import xml.etree.ElementTree as ElementTree


class ResultsError(ValueError):
    """The results file can't be trusted."""


@dataclasses.dataclass(frozen=True)
class Results:
    tests: tuple   # test names in file order
    failed: tuple  # names of the tests that failed

    @property
    def failures(self):
        return len(self.failed)


def read(path, expected=()):
    """The tests and failures in `path`, which must report every name in `expected`.

    A skipped test counts as failed, because a test that did not run has checked nothing.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise ResultsError(f"{path}: no results file") from None
    except (ElementTree.ParseError, OSError) as error:
        raise ResultsError(f"{path}: can't read it ({error})") from None

    names, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: a testcase without a name")
        if name in names:
            raise ResultsError(f"{path}: test {name} is reported twice")
        names.append(name)
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(name)
    if not names:
        raise ResultsError(f"{path}: no testcase, so nothing was tested")
    if missing := [name for name in expected if name not in names]:
        raise ResultsError(f"{path}: no result for {', '.join(missing)}")
    return Results(tuple(names), tuple(failed))
