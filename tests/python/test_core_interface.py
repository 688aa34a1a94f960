import ctypes
import json
import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="module")
def core():
    path = Path(os.environ.get("BAUD_CORE", REPO / "build" / "core" / "libbaudcore.so"))
    if not path.is_file():
        pytest.fail(f"libbaudcore.so not found at {path}; build the core first", pytrace=False)
    library = ctypes.CDLL(str(path))
    for name in ("baud_draw", "baud_primitives"):
        getattr(library, name).restype = ctypes.c_void_p
    library.baud_draw.argtypes = [ctypes.c_char_p, ctypes.c_char_p]
    library.baud_free.argtypes = [ctypes.c_void_p]

    def answer(pointer):
        text = ctypes.string_at(pointer).decode()
        library.baud_free(pointer)
        return json.loads(text)

    def draw(primitive, parameters):
        text = parameters if isinstance(parameters, bytes) else json.dumps(parameters).encode()
        return answer(library.baud_draw(primitive.encode(), text))

    return draw, lambda: answer(library.baud_primitives())


def test_the_primitives_are_listed_with_their_parameters(core):
    _, primitives = core
    listed = {entry["primitive"]: [p["name"] for p in entry["parameters"]] for entry in primitives()}
    assert listed == {
        "ContactColumn": ["bottom", "top", "length"],
        "MosStack": ["device", "w", "l", "nf", "mode", "gates", "diffusion", "gate_contacts"],
        "TapStrip": ["kind", "length"],
    }


@pytest.mark.parametrize("w", [0.74, "0.74", 740e-3])
def test_a_length_on_the_nm_grid_is_drawn_as_number_or_text(core, w):
    draw, _ = core
    shapes = draw("MosStack", {"w": w})["shapes"]
    # one finger: Activ of 0.74 um height and one GatPoly over it
    activ = [s for s in shapes if s[:2] == [1, 0]]
    assert [s[5] - s[3] for s in activ] == [740]


@pytest.mark.parametrize("parameters, message", [
    ({"w": 0.7400000001}, "w = 0.7400000001 um is not a whole number of nm"),
    ({"w": 0.7405}, "w = 0.7405 um is not a whole number of nm"),
    ({"w": True}, "w: give a string or a number, not boolean"),
    ({"width": 0.74}, "MosStack takes no parameter 'width'"),
    (b"{garbled", "the parameters are not JSON"),
    (b"[1, 2]", "the parameters are not a JSON object"),
])
def test_a_refused_parameter_returns_the_core_message_and_no_shapes(core, parameters, message):
    draw, _ = core
    result = draw("MosStack", parameters)
    assert "shapes" not in result
    assert message in result["error"]
