# =============================================================================
# test_run_deck.py   Rerun steps and stall handling of the deck runner
# =============================================================================

import ast
import glob
import os
import re
import stat
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import run_deck  # noqa: E402

STALLED = ("doAnalyses: TRAN:  Timestep too small; time = 4.2e-06, timestep = 1.25e-19: "
           "trouble with node \"xfix.xdut.q_x\"\n")
CLEAN = "No. of Data Rows : 3001\n"


def constants(path, *names):
    """Module-level constants of a bench script, read without running it."""
    with open(path) as handle:
        tree = ast.parse(handle.read())
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in names:
                found[node.targets[0].id] = ast.literal_eval(node.value)
    return [found[name] for name in names]


def decks():
    """Every deck that goes through the runner, with its ladder of reruns."""
    found = []
    for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))
                       + glob.glob(os.path.join(ROOT, "records", "*.sp"))):
        with open(path) as handle:
            body = handle.read().partition("\n")[2]
        found.append((os.path.relpath(path, ROOT), body, run_deck.RERUNS))
    deck, reruns = constants(os.path.join(ROOT, "benches", "trim.py"), "DECK", "RERUNS")
    found.append(("benches/trim.py", deck.partition("\n")[2], reruns))
    return found


DECKS = decks()


def configured_reltol():
    with open(os.path.join(ROOT, "signoff", "tansy.toml")) as handle:
        return float(re.search(r"^options\s*=.*\breltol=(\S+?)[\s\"]", handle.read(), re.M).group(1))


# -----------------------------------------------------------------------------
# Steps of every deck
# -----------------------------------------------------------------------------

def test_every_deck_is_found():
    names = [name for name, _, _ in DECKS]
    assert "benches/model_blocks.sp" in names
    assert "benches/startup.sp" in names
    assert "benches/trim.py" in names
    assert len(names) >= 10


@pytest.mark.parametrize("name, body, ladder", DECKS, ids=[name for name, _, _ in DECKS])
def test_no_rerun_lengthens_a_step(name, body, ladder):
    own = run_deck.transients(body)
    assert own
    for option, fraction in ladder:
        rerun = run_deck.transients(run_deck.stepped(body, fraction))
        assert len(rerun) == len(own)
        for (step, most), (own_step, own_most) in zip(rerun, own):
            assert most <= own_most * (1 + 1e-12)
            assert step <= own_step * (1 + 1e-12)
            assert most == pytest.approx(own_most * fraction, rel=1e-12)
            assert step == pytest.approx(own_step * fraction, rel=1e-12)


@pytest.mark.parametrize("name, body, ladder", DECKS, ids=[name for name, _, _ in DECKS])
def test_every_rerun_changes_the_run(name, body, ladder):
    reltol = configured_reltol()
    assert len(ladder) == 3
    for option, fraction in ladder:
        tighter = re.fullmatch(r"reltol=(\S+)", option)
        assert option == "" or (tighter and float(tighter.group(1)) < reltol)
        assert option or fraction < 1


def largest_steps(body, ladder):
    return [sorted({most for _, most in run_deck.transients(run_deck.stepped(body, fraction))})
            for _, fraction in ladder]


def test_block_deck_reruns_at_1_ns_and_half():
    name, body, ladder = next(deck for deck in DECKS if deck[0] == "benches/model_blocks.sp")
    assert largest_steps(body, ladder) == [[pytest.approx(1e-9)], [pytest.approx(0.5e-9)], [pytest.approx(0.5e-9)]]


def test_trim_deck_reruns_at_2_ns_then_1_ns():
    name, body, ladder = DECKS[-1]
    assert name == "benches/trim.py"
    assert largest_steps(body, ladder) == [[pytest.approx(2e-9)], [pytest.approx(1e-9)], [pytest.approx(1e-9)]]


def test_both_steps_keep_their_places():
    body = "* deck\n  tran 0.1n 5u 1u 2n\nrusage trantime\n"
    assert run_deck.stepped(body, 0.5) == "* deck\n  tran 0.05n 5u 1u 1n\nrusage trantime\n"
    assert run_deck.transients(body) == [(pytest.approx(0.1e-9), pytest.approx(2e-9))]


def test_every_transient_of_a_deck_is_stepped():
    body = "tran 2n 6u 0 2n\nalterparam code=31\nTRAN 4e-9 8u 0 4e-9\n"
    assert run_deck.stepped(body, 0.5) == "tran 1n 6u 0 1n\nalterparam code=31\ntran 2e-09 8u 0 2e-09\n"


@pytest.mark.parametrize("fraction", [2.0, 1.5, 0.0, -0.5])
def test_a_longer_or_no_step_fails(fraction):
    with pytest.raises(SystemExit):
        run_deck.stepped("tran 1n 5u 0 1n\n", fraction)


@pytest.mark.parametrize("line", [
    "tran 2n 6u",
    "tran 2n 6u 0",
    ".tran 2n 6u 0 2n",
    "tran 2n 6u 0 2n uic",
    "tran {step} 6u 0 {step}",
    "tran $&step 6u 0 $&step",
    "tran 2ns 6u 0 2ns",
    "tran 0 6u 0 2n",
])
def test_a_transient_that_cannot_be_read_fails(line):
    body = f"vdd vdd 0 1.2\n.control\n{line}\n.endc\n.end\n"
    with pytest.raises(SystemExit, match="can't set the steps"):
        run_deck.transients(body)
    with pytest.raises(SystemExit):
        run_deck.stepped(body, 0.5)


def test_a_deck_without_a_transient_fails():
    body = "vdd vdd 0 1.2\n.control\nop\nrusage trantime\n.endc\n.end\n"
    with pytest.raises(SystemExit, match="no transient"):
        run_deck.stepped(body, 0.5)


# -----------------------------------------------------------------------------
# Stalls
# -----------------------------------------------------------------------------

BODY = "vdd vdd 0 1.2\n.control\ntran 2n 6u 0 2n\nwrdata run.txt v(clk)\n.endc\n.end\n"


@pytest.fixture
def scripted(tmp_path, monkeypatch):
    """A runner whose ngspice gives the logs listed, one to a run."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks, logs = [], []

    def run(folder, text, log):
        decks.append(text)
        with open(os.path.join(folder, log), "w") as handle:
            handle.write(logs[len(decks) - 1])
        return 0, logs[len(decks) - 1]

    monkeypatch.setattr(run_deck, "run", run)
    return decks, logs


def test_a_clean_run_is_not_rerun(scripted, capsys):
    decks, logs = scripted
    logs += [CLEAN]
    assert run_deck.simulate("clean.sp", "* clean\n", BODY) == 0
    assert decks == ["* clean\n" + BODY]
    assert "stall_reruns = 0" in capsys.readouterr().out


def test_a_stall_then_a_clean_run_passes(scripted, capsys):
    decks, logs = scripted
    logs += [STALLED, CLEAN]
    assert run_deck.simulate("stall.sp", "* stall\n", BODY) == 1
    assert len(decks) == 2
    assert decks[1] == "* stall\n.option reltol=0.9e-4\n" + BODY
    printed = capsys.readouterr().out
    assert "stalled at 4.2e-06 s" in printed
    assert "largest step 2 ns" in printed
    assert "stall_reruns = 1" in printed


def test_the_second_rerun_halves_the_step(scripted, capsys):
    decks, logs = scripted
    logs += [STALLED, STALLED, CLEAN]
    assert run_deck.simulate("stall.sp", "* stall\n", BODY) == 2
    assert decks[2] == "* stall\n" + BODY.replace("tran 2n 6u 0 2n", "tran 1n 6u 0 1n")
    assert "stall_reruns = 2" in capsys.readouterr().out


def test_a_stall_in_the_last_attempt_fails(scripted):
    decks, logs = scripted
    logs += [STALLED] * 4
    with pytest.raises(SystemExit, match="last attempt, after 3 reruns"):
        run_deck.simulate("stall.sp", "* stall\n", BODY)
    assert len(decks) == 4
    assert ".option reltol=0.8e-4\n" in decks[3]
    assert "tran 1n 6u 0 1n" in decks[3]


def test_a_deck_that_cannot_be_rerun_fails_before_it_runs(scripted):
    decks, logs = scripted
    logs += [CLEAN]
    with pytest.raises(SystemExit, match="can't set the steps"):
        run_deck.simulate("bad.sp", "* bad\n", BODY.replace("tran 2n 6u 0 2n", "tran 2n 6u"))
    assert decks == []


def test_a_failed_run_after_a_rerun_fails(scripted):
    decks, logs = scripted
    logs += [STALLED, "Error: no such vector v(clk)\n"]
    with pytest.raises(SystemExit, match="after 1 reruns"):
        run_deck.simulate("stall.sp", "* stall\n", BODY)


# -----------------------------------------------------------------------------
# Through a stand-in ngspice
# -----------------------------------------------------------------------------

# Stalls as many times as the count file says, then writes its waveform.
NGSPICE = """#!/bin/sh
count=$(cat stalls)
cat "$2" > "seen$count.sp"
if [ "$count" -gt 0 ]; then
  echo $((count - 1)) > stalls
  echo 'doAnalyses: TRAN:  Timestep too small; time = 1.5e-06, timestep = 1e-21: trouble with node "q"'
  echo partial > run.txt
  exit 1
fi
echo 'No. of Data Rows : 3001'
echo whole > run.txt
"""


def stand_in(tmp_path, monkeypatch, stalls):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stalls").write_text(f"{stalls}\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(NGSPICE)
    (tools / "ngspice").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_stand_in_stall_keeps_the_log_and_drops_the_waveform(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, monkeypatch, 2)
    assert run_deck.simulate("stall.sp", "* stall\n", BODY) == 2
    assert (folder / "run_stall1.log").read_text().count("Timestep too small") == 1
    assert (folder / "run_stall2.log").exists()
    assert (folder / "run.txt").read_text() == "whole\n"
    assert "tran 2n 6u 0 2n" in (folder / "seen1.sp").read_text()
    assert "tran 1n 6u 0 1n" in (folder / "seen0.sp").read_text()


def test_stand_in_stall_in_every_attempt_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, 9)
    with pytest.raises(SystemExit, match="stalled at 1.5e-06 s in its last attempt"):
        run_deck.simulate("stall.sp", "* stall\n", BODY)
