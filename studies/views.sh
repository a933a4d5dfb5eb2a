# Shared by the studies' runners, which source it from the project's root:
# the kit, the views' paths, a failure message, the commit of the source,
# and the committed views built and extracted

export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
schematic=build/netlist/senseamp.spice
extracted=build/extracted/senseamp.spice

fail() {
  echo "$1" >&2
  exit 1
}

# the short commit, marked when the tree differs from it
source_commit() {
  local commit
  commit=$(git rev-parse --short HEAD)
  git diff --quiet HEAD -- . || commit="$commit with changes"
  echo "$commit"
}

# make views and signoff extract, with their logs in folder $1
extracted_views() {
  make views > $1/views.log 2>&1 || { tail -20 $1/views.log; fail "make views failed, see $1/views.log"; }
  cmp -s $schematic cells/senseamp/senseamp.spice || fail "$schematic is not the committed netlist"
  signoff extract signoff/senseamp.toml > $1/extract.log 2>&1 \
    || { cat $1/extract.log; fail "signoff extract failed, see $1/extract.log"; }
}
