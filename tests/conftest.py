import pytest


@pytest.fixture
def run_post(monkeypatch, capsys):
    """Runs a post-processor's main in a run folder; gives its status, standard output and standard error."""
    def run(main, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = main()
        output = capsys.readouterr()
        return status, output.out, output.err
    return run
