* One edge search of the input timing deck, which counts a search that saw one outcome only.
.include benches/edge_search.inc
if found eq 0
  let complete = 0
end
