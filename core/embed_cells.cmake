file(GLOB folders LIST_DIRECTORIES true ${CELLS_DIR}/*)
list(SORT folders)

# Each text is embedded as bytes, because file(READ) without HEX ends a text at its first NUL and the
# reader must see every byte to refuse a control byte with its line.
set(arrays "")
set(entries "")
set(index 0)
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
    file(READ ${path} hex HEX)
    string(LENGTH "${hex}" digits)
    math(EXPR size "${digits} / 2")
    string(REGEX REPLACE "([0-9a-f][0-9a-f])" "0x\\1," bytes "${hex}")
    string(APPEND arrays "const unsigned char text_${index}[] = {${bytes}0x00};\n")
    string(APPEND entries "        {{\"${cell}\", \"${kind}\"}, std::string(reinterpret_cast<const char*>(text_${index}), ${size})},\n")
    math(EXPR index "${index} + 1")
  endforeach()
endforeach()

file(WRITE ${OUTPUT} "#include <map>
#include <string>
#include <utility>

#include \"reference.hpp\"

namespace baud {

namespace {

${arrays}
}

const std::string* cell_text(const std::string& cell, const std::string& kind) {
    static const std::map<std::pair<std::string, std::string>, std::string> texts = {
${entries}    };
    auto it = texts.find({cell, kind});
    return it == texts.end() ? nullptr : &it->second;
}

}
")
