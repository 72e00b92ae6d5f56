import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import progress  # noqa: E402

LOG = """> set num_threads=1
> stop when time > 1e-11
> stop when time > 4.66e-09
> alter vb0 dc=1.2
> alter vb1 dc=0
> alter vb2 dc=0
> alter vb3 dc=1.2
> alter vb4 dc=0
> stop when time > 1.30431e-08
"""


def test_time_and_code_from_last_lines():
    time_ns, code = progress.progress(LOG)
    assert abs(time_ns - 13.0431) < 1e-9
    assert code == 9


def test_code_unknown_until_every_bit_is_set():
    assert progress.progress(LOG.split("> alter vb3")[0]) == (4.66, None)


def test_nothing_run_yet():
    assert progress.progress("> set num_threads=1\n") is None
