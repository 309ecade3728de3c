# Merge one library's fragments (written by SWEPT's write_lib) into one
# Liberty file: header, cells in name order, closing brace.
#   make -f mk/merge.mk PARTS=<fragment dir> LIB=<output .lib>
PARTS ?=
LIB ?=
CELLS := $(sort $(wildcard $(PARTS)/cells/*.lib))

$(LIB): $(PARTS)/header.lib $(CELLS)
	@mkdir -p $(dir $@)
	cat $(PARTS)/header.lib $(CELLS) > $@.tmp
	echo "}" >> $@.tmp
	mv $@.tmp $@
