import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench_files():
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench:
                yield config.name, bench["name"], bench["deck"]
            else:
                scripts = [word for word in bench["command"].split() if word.startswith("benches/")]
                yield config.name, bench["name"], scripts[0] if scripts else ""


@pytest.mark.parametrize("config, name, path", list(bench_files()))
def test_each_bench_is_named_after_its_file(config, name, path):
    assert Path(path).stem == name, f"{config}: bench {name} runs {path or 'no file under benches/'}"
    assert (ROOT / path).is_file()
