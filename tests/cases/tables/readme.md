# A README for tests/tables.test

Text before the block stays.

<!-- results:begin -->
the former block, replaced
<!-- results:end -->

Text after the block stays.
