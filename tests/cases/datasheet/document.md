# Case datasheet

Text before the tables stays as it is.

<!-- datasheet:spec-rows begin -->
<!-- datasheet:spec-rows end -->

Text between the tables.

<!-- datasheet:own-rows begin -->
old own rows
<!-- datasheet:own-rows end -->

<!-- datasheet:pending begin -->
<!-- datasheet:pending end -->

Text after the tables.
