file(GLOB folders LIST_DIRECTORIES true ${CELLS_DIR}/*)
list(SORT folders)

set(entries "")
foreach(folder IN LISTS folders)
  if(NOT IS_DIRECTORY ${folder})
    continue()
  endif()
  get_filename_component(cell ${folder} NAME)
  if(NOT cell MATCHES "^[A-Za-z0-9_]+$")
    message(FATAL_ERROR "cell folder ${folder}: a cell name holds only letters, digits and underscores")
  endif()
  foreach(kind cdl toml)
    set(path ${folder}/${cell}.${kind})
    if(NOT EXISTS ${path})
      continue()
    endif()
    file(READ ${path} text)
    # the text goes into a raw string literal, which must not hold its own closing sequence
    string(FIND "${text}" ")cell_text\"" clash)
    if(NOT clash EQUAL -1)
      message(FATAL_ERROR "${path} holds )cell_text\", which closes the raw string that embeds it")
    endif()
    string(APPEND entries "        {{\"${cell}\", \"${kind}\"}, R\"cell_text(${text})cell_text\"},\n")
  endforeach()
endforeach()

file(WRITE ${OUTPUT} "#include <map>
#include <string>
#include <utility>

#include \"reference.hpp\"

namespace baud {

const std::string* cell_text(const std::string& cell, const std::string& kind) {
    static const std::map<std::pair<std::string, std::string>, std::string> texts = {
${entries}    };
    auto it = texts.find({cell, kind});
    return it == texts.end() ? nullptr : &it->second;
}

}
")
