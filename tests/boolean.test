package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require quince

namespace eval boolean_test {
    proc bits {text vars} {
        dict get [quince::boolean::function $text $vars] bits
    }

    proc states {text vars var} {
        lmap state [quince::boolean::states [quince::boolean::function $text $vars] $var] {
            list [quince::boolean::when [dict get $state side]] [dict get $state sense]
        }
    }

    # reading Liberty expressions
    test boolean-parse-1 {the first input changes fastest} -body {
        bits {A & !B} {A B}
    } -result {0 1 0 0}
    test boolean-parse-2 {every spelling of AND, OR and NOT} -body {
        list [bits {A*B} {A B}] [bits {A B} {A B}] [bits {A+B} {A B}] [bits {A|B} {A B}] [bits {A'} A] [bits {!(A)} A]
    } -result {{0 0 0 1} {0 0 0 1} {0 1 1 1} {0 1 1 1} {1 0} {1 0}}
    test boolean-parse-3 {AND binds tighter than OR} -body {
        bits {A | B & C} {A B C}
    } -result {0 1 0 1 0 1 1 1}
    test boolean-parse-4 {XOR binds tighter than AND} -body {
        bits {A & B ^ C} {A B C}
    } -result {0 0 0 1 0 1 0 0}
    test boolean-parse-5 {constants} -body {
        list [bits {A | 1} A] [bits {A & 0} A]
    } -result {{1 1} {0 0}}
    test boolean-parse-6 {an unbalanced parenthesis fails} -body {
        quince::boolean::parse {(A & B}
    } -returnCodes error -result {unbalanced parentheses in Boolean expression "(A & B"}
    test boolean-parse-7 {a stray character fails} -body {
        quince::boolean::parse {A # B}
    } -returnCodes error -result {cannot read "#" in Boolean expression "A # B"}
    test boolean-parse-8 {an expression that ends on an operator fails} -body {
        quince::boolean::parse {A &}
    } -returnCodes error -result {Boolean expression "A &" ends early}
    test boolean-parse-9 {an empty expression fails} -body {
        quince::boolean::parse {  }
    } -returnCodes error -result {empty Boolean expression}
    test boolean-parse-10 {a name outside the inputs fails} -body {
        quince::boolean::function {A & C} {A B}
    } -returnCodes error -result {C is not one of the inputs A, B}

    # comparing
    test boolean-same-1 {equal functions over inputs in another order} -body {
        quince::boolean::same [quince::boolean::function {A & !B} {A B}] [quince::boolean::function {!B & A} {B A}]
    } -result 1
    test boolean-same-2 {unequal functions, each way round} -body {
        set first [quince::boolean::function {A | B} {A B}]
        set second [quince::boolean::function {A ^ B} {A B}]
        list [quince::boolean::same $first $second] [quince::boolean::same $second $first]
    } -result {0 0}
    test boolean-same-3 {a function that ignores an input equals one without it} -body {
        quince::boolean::same [quince::boolean::function A {A B}] [quince::boolean::function A A]
    } -result 1

    # cofactors and sense, where the two cofactors differ in both orders
    test boolean-cofactor-1 {both cofactors of a multiplexer} -body {
        set mux [quince::boolean::function {(A0 & !S) | (A1 & S)} {A0 A1 S}]
        list [dict get [quince::boolean::cofactor $mux S 0] bits] [dict get [quince::boolean::cofactor $mux S 1] bits]
    } -result {{0 1 0 1} {0 0 1 1}}
    test boolean-cofactor-2 {a cofactor on an input the function lacks fails} -body {
        quince::boolean::cofactor [quince::boolean::function A A] B 1
    } -returnCodes error -result {B is not one of the inputs A}
    test boolean-sense-1 {positive, negative, non-unate and independent} -body {
        set function [quince::boolean::function {(A & !B) | (C ^ E)} {A B C D E}]
        lmap var {A B C D} {quince::boolean::sense $function $var}
    } -result {positive_unate negative_unate non_unate none}
    test boolean-sense-2 {the select of a multiplexer rises and falls with opposite data} -body {
        states {(A0 & !S) | (A1 & S)} {A0 A1 S} S
    } -result {{A0&!A1 negative_unate} {!A0&A1 positive_unate}}
    test boolean-sense-3 {the same multiplexer with its data inputs swapped} -body {
        states {(A1 & !S) | (A0 & S)} {A0 A1 S} S
    } -result {{A0&!A1 positive_unate} {!A0&A1 negative_unate}}
    test boolean-states-1 {the side states of an AOI input} -body {
        states {!((A1 & A2) | (B1 & B2) | C1)} {A1 A2 B1 B2 C1} A1
    } -result {{A2&!B1&!B2&!C1 negative_unate} {A2&B1&!B2&!C1 negative_unate} {A2&!B1&B2&!C1 negative_unate}}
    test boolean-states-2 {one input has one state with no side inputs} -body {
        states {!A} A A
    } -result {{{} negative_unate}}

    # Liberty text
    test boolean-text-1 {prime implicants of an AOI, in input order} -body {
        quince::boolean::text [quince::boolean::function {!((A1 & A2) | (B1 & B2) | C1)} {A1 A2 B1 B2 C1}]
    } -result {(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)}
    test boolean-text-2 {single literals need no parentheses} -body {
        list [quince::boolean::text [quince::boolean::function {!(A & B)} {A B}]] \
            [quince::boolean::text [quince::boolean::function A A]] \
            [quince::boolean::text [quince::boolean::function {A & !A} A]] \
            [quince::boolean::text [quince::boolean::function {A | !A} A]]
    } -result {{!A | !B} A 0 1}
    test boolean-text-3 {free rows let a three-state buffer read as its data input} -body {
        set levels [dict create vars {A TE_B} bits {0 1 0 0}]
        set free [quince::boolean::function TE_B {A TE_B}]
        quince::boolean::text $levels $free
    } -result A
    test boolean-text-4 {free rows over other inputs fail} -body {
        quince::boolean::text [quince::boolean::function A {A B}] [quince::boolean::function B {B A}]
    } -returnCodes error -result {free rows are over B, A, not A, B}
    test boolean-text-5 {the text reads back to the same function} -body {
        set function [quince::boolean::function {(A ^ B) | (C & !D)} {A B C D}]
        quince::boolean::same $function [quince::boolean::function [quince::boolean::text $function] {A B C D}]
    } -result 1
    test boolean-when-1 {a state as a when string} -body {
        list [quince::boolean::when {A2 1 B1 0 C1 0}] [quince::boolean::when {}]
    } -result {A2&!B1&!C1 {}}
}

cleanupTests
