# GDS read-back cases

`sample.manifest` lists the `sample` library of `tests/unit/test_gds.cpp` as the writer gives it. The library's bytes are not kept here: `test_gds` holds their length and hash (`kept_sample_is_unchanged`), and CTest writes the library afresh with `test_gds --write` before the read-back cases run. After a deliberate change of the format, both the manifest and the hash are written anew.

The other manifests differ from `sample.manifest` on purpose, and `gds_readback.py --expect-mismatch` must report each of them (tests/CMakeLists.txt).

| manifest | difference |
|---|---|
| sample_wrong_point.manifest | one boundary point moved by 1 nm |
| sample_wrong_text.manifest | one text moved |
| sample_garbled.manifest | a reference at 45 degrees, which the manifest format does not allow |
