import pytest

from cellvtscale import pending

LIST = """# Open items

# FLAVOURS HELD BACK
fit:sky130:hvt:tt  worst held-out ratio 1.32 at 1.40 V, -20 C
fit:sky130:hvt:ss  worst held-out ratio 1.12 at 1.40 V, -20 C
fit:sky130:lvt:tt  p stage off by 7 % at 125 C
fit:sky130:svt:ss  held back at ss only
fit:nokit:svt:tt  another kit

# NOT BUILT YET
inversion:sky130:svt  not built yet
release:corners  not built yet
"""


@pytest.fixture
def listing(tmp_path):
    path = tmp_path / "pending"
    path.write_text(LIST)
    return path


# ROWS
def test_rows_leave_out_comments_and_blank_lines(listing):
    found = pending.rows(listing)
    assert len(found) == 7
    assert found["fit:sky130:svt:ss"] == "held back at ss only"


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.rows(tmp_path / "pending")


def test_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# Open items\nfit:sky130:hvt  \n")
    with pytest.raises(pending.PendingError, match=r"pending:2: fit:sky130:hvt has no reason"):
        pending.rows(path)


# UNPUBLISHED FLAVOURS
def test_unpublished_takes_the_rows_of_this_process(listing):
    assert pending.unpublished("sky130", "tt", listing) == {"hvt", "lvt"}
    assert pending.unpublished("sky130", "ss", listing) == {"hvt", "svt"}
    assert pending.unpublished("sky130", "ff", listing) == set()


def test_unpublished_leaves_out_another_kit(listing):
    assert pending.unpublished("nokit", "tt", listing) == {"svt"}


def test_row_split_by_a_tab_holds_its_flavour_back(tmp_path):
    path = tmp_path / "pending"
    path.write_text("fit:sky130:hvt:tt\tworst held-out ratio 1.32\n")
    assert pending.unpublished("sky130", "tt", path) == {"hvt"}


@pytest.mark.parametrize("key", ["fit:sky130:hvt", "fit:sky130:hvt:tt:ss", "fit:sky130"])
def test_a_fit_row_without_one_process_fails(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"# Open items\n{key}  worst held-out ratio 1.32\n")
    with pytest.raises(pending.PendingError, match=rf"pending:2: {key} is not fit:KIT:FLAVOUR:PROCESS"):
        pending.rows(path)


def test_a_row_at_one_process_leaves_the_flavour_published_at_another(tmp_path):
    path = tmp_path / "pending"
    path.write_text("fit:sky130:lvt:ss  worst held-out ratio 1.10\n")
    assert pending.unpublished("sky130", "ss", path) == {"lvt"}
    assert pending.unpublished("sky130", "tt", path) == set()
    assert pending.held_back("sky130", "lvt", "ss", path) == ("fit:sky130:lvt:ss", "worst held-out ratio 1.10")
    assert pending.held_back("sky130", "lvt", "tt", path) is None


# ACCURACY GATES
def test_accuracy_rows_flag_a_gate_and_pass_the_others(listing):
    found = pending.rows(listing)
    found["sky130_devices:spec:fo4_heldout"] = "worst ratio 1.32"
    found["asap7_corners:spec:fo4_between"] = "worst ratio 1.008"
    assert pending.accuracy_rows(found) == ["sky130_devices:spec:fo4_heldout", "asap7_corners:spec:fo4_between"]



@pytest.mark.parametrize("item, gate", [("sky130_fd_sc_hd__nor3_4/tt_025C_1v50/leakage/A&B&!C", False),
                                        ("sky130_fd_sc_hd__nor3_4/tt_025C_1v50/cell_rise/A", True),
                                        ("sky130_fd_sc_hd__nor3_4/leakage", True)])
def test_a_leakage_item_of_signoffs_arcs_check_is_no_accuracy_gate(listing, item, gate):
    found = pending.rows(listing)
    found[f"sky130hd_cells:arcs:{item}"] = "tool: a shunt in signoff's reference"
    assert pending.accuracy_rows(found) == ([f"sky130hd_cells:arcs:{item}"] if gate else [])

# ROW OF A FLAVOUR
def test_held_back_finds_the_row_of_its_process(listing):
    assert pending.held_back("sky130", "hvt", "ss", listing) == ("fit:sky130:hvt:ss", "worst held-out ratio 1.12 at 1.40 V, -20 C")
    assert pending.held_back("sky130", "hvt", "tt", listing) == ("fit:sky130:hvt:tt", "worst held-out ratio 1.32 at 1.40 V, -20 C")


def test_held_back_finds_a_row_of_the_process(listing):
    assert pending.held_back("sky130", "lvt", "tt", listing) == ("fit:sky130:lvt:tt", "p stage off by 7 % at 125 C")


def test_held_back_passes_a_process_not_listed(listing):
    assert pending.held_back("sky130", "lvt", "ff", listing) is None
    assert pending.held_back("sky130", "svt", "tt", listing) is None
