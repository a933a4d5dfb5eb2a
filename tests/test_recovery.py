import pytest

from benchrun import ROOT, BenchFailed, Runner, figures, replace_once

DECK = ROOT / "studies/sae_low/recovery.sp"
# Short enough that the written bitline's input node is still a few mV low
SAE_LOW = "0.4n"


def body():
    text = DECK.read_text().split("\n", 1)[1]
    return replace_once(text, "tlow=1n", f"tlow={SAE_LOW}")


def searched(priors, names):
    text = replace_once(body(), "foreach prior 0 1 -1 2 -2", f"foreach prior {priors}")
    return replace_once(text, "set names = ( none read_bl read_blb write_bl write_blb )", f"set names = ( {names} )")


# The split that the written side's input gate still carries at the next enable edge
RESIDUAL = """.control
set num_threads=1
alterparam prior=PRIOR
alterparam split=0
reset
op
let tnext = v(ptnext)
set tnext = "$&tnext"
let tstop = tnext + 101p
set tstop = "$&tstop"
tran 2p $tstop
meas tran inp find v(xdut.inp) at=$tnext
meas tran inn find v(xdut.inn) at=$tnext
let residual_mv = 1e3*(inp - inn)
echo "residual_mv = $&residual_mv"
.endc
.end
"""


def residual(runner, prior):
    text = body()
    return figures(runner.run(text[:text.index(".control")] + RESIDUAL.replace("PRIOR", prior)), "residual_mv", 1)[0]


@pytest.fixture
def runner(ngspice, tool_env, pdk_root, tmp_path):
    return Runner(ngspice, tool_env, pdk_root, tmp_path)


# LISTED MISS
@pytest.mark.xfail(strict=True, reason=(
    "listed miss taysize:misses:recovery_route: at the committed sizes of run balanced the write shift "
    "exceeds the residual input split by about 16%, over the 15% that this second route allows; "
    "we did not find which node holds the rest"
))
@pytest.mark.parametrize("prior, name", [("2", "write_bl"), ("-2", "write_blb")])
def test_write_shift_matches_residual_input_split(runner, prior, name):
    # The offset search and a plain transient are two routes to one figure. The
    # next decision needs the written side's bitline higher by the split that
    # its input gate still lacks, so the shift is minus the residual.
    log = runner.run(searched(f"0 {prior}", f"none {name}"))
    shift = figures(log, f"offset_{name}_mv", 1)[0] - figures(log, "offset_none_mv", 1)[0]
    left = residual(runner, prior)
    assert abs(left) > 3
    assert shift == pytest.approx(-left, rel=0.15)


def test_search_without_bracket_prints_nothing(runner):
    # A 400 mV step on BL that no split up to 300 mV can overcome
    text = replace_once(searched("0", "none"), "\nXdut bl blb ", "\nVplant bl blin 0.4\nXdut blin blb ")
    log = runner.run(text)
    assert "offset search found no bracket up to 300 mV after prior 0" in log
    with pytest.raises(BenchFailed):
        figures(log, "offset_none_mv", 1)
