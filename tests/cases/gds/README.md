# GDS read-back cases

- `sample.gds`, `sample.manifest`: the `sample` library of `tests/unit/test_gds.cpp`, as the writer gives it.
  `test_gds` checks that the writer still gives these exact bytes and lines (`kept_sample_is_unchanged`);
  after a deliberate format change, write them anew with `test_gds --write DIR` and copy the two files.
- `sample_wrong_point.manifest` (one boundary point moved by 1 nm), `sample_wrong_text.manifest` (one text
  moved), `sample_garbled.manifest` (a reference at 45 degrees, which the manifest format does not allow):
  `gds_readback.py --expect-mismatch sample.gds ...` must report each one (tests/CMakeLists.txt).
