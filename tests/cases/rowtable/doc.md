# A document with the table's markers
<!-- rowtable: begin -->
old table
<!-- rowtable: end -->
after
